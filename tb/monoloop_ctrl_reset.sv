// Power-on reset test of monoloop_ctrl that counts unknown outputs.
`timescale 1ns / 1ps

module monoloop_ctrl_reset;

  logic clk;
  logic en;
  logic por_n;
  wire  run;
  wire  ready;
  wire  clk_out;

  int unknown_outputs = 0;

  monoloop_ctrl dut (
    .clk     (clk),
    .en      (en),
    .por_n   (por_n),
    .run     (run),
    .ready   (ready),
    .clk_out (clk_out)
  );

  task automatic check(input string when);
    if ($isunknown(run)) begin
      unknown_outputs++;
      $display("UNKNOWN %s: run = %b", when, run);
    end
    if ($isunknown(ready)) begin
      unknown_outputs++;
      $display("UNKNOWN %s: ready = %b", when, ready);
    end
    if ($isunknown(clk_out)) begin
      unknown_outputs++;
      $display("UNKNOWN %s: clk_out = %b", when, clk_out);
    end
  endtask

  initial begin
    // Supply ramp: every input unknown, then por_n low
    #10;
    por_n = 1'b0;
    #10;
    en  = 1'b1;
    clk = 1'b0;
    #1000;
    check("por_n low, en high");
    en = 1'b0;
    #100;
    check("por_n low, en low");

    // Released with en low, clock held
    por_n = 1'b1;
    #100;
    check("por_n released, en low");

    // Enabled, a few loop cycles
    en = 1'b1;
    #100;
    check("en high, no clk edge yet");
    repeat (12) begin
      #25 clk = 1'b1;
      #25 clk = 1'b0;
      check("en high, clock running");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
