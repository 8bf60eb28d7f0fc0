// Power-on reset test of monoloop_ctrl that counts unknown outputs.
`timescale 1ns / 1ps

module monoloop_ctrl_reset;

  // Every input is driven from time zero, so no edge on the reset reaches the
  // registers and only the level of por_n can clear them, as in the kit's cells.
  logic clk     = 1'b0;
  logic en      = 1'b0;
  logic en_late = 1'b0;
  logic por_n   = 1'b0;
  wire  run;
  wire  ready;
  wire  clk_out;

  int unknown_outputs = 0;

  monoloop_ctrl dut (
    .clk     (clk),
    .en      (en),
    .en_late (en_late),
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

  task automatic clock(input int cycles, input string when);
    repeat (cycles) begin
      #25 clk = 1'b1;
      check(when);
      #25 clk = 1'b0;
      check(when);
    end
  endtask

  initial begin
    // Supply ramp with every input low, then en tied high
    #1000;
    check("por_n low, every input low");
    en = 1'b1;
    #20 en_late = 1'b1;
    #1000;
    check("por_n low, en high");

    // Released with en high, as with en tied high
    por_n = 1'b1;
    #100;
    check("por_n released, en high, no clk edge yet");
    clock(12, "en high, clock running");

    // Power-on reset again while the gate is open
    por_n = 1'b0;
    #100;
    check("por_n low again");

    // Released with en low, clock held
    en = 1'b0;
    #20 en_late = 1'b0;
    por_n = 1'b1;
    #100;
    check("por_n released, en low");

    // Enabled, a few loop cycles
    en = 1'b1;
    #20 en_late = 1'b1;
    #100;
    check("en high, no clk edge yet");
    clock(12, "en high, clock running");

    $display("unknown outputs: %0d", unknown_outputs);
    $finish;
  end

endmodule
