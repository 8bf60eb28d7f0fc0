// Self-checking testbench of monoloop_ctrl driven by a model of the loop clock.
`timescale 1ns / 1ps

module monoloop_ctrl_tb;

  localparam int OPEN_EDGE   = 9;    // first clk edge passed to clk_out
  localparam int READY_EDGE  = 512;  // clk edge on which ready rises
  localparam int SYNC_PULSES = 3;    // clk_out pulses after en falls

  logic clk   = 1'b0;
  logic en    = 1'b0;
  logic por_n;
  wire  run;
  wire  ready;
  wire  clk_out;

  int failures = 0;

  monoloop_ctrl dut (
    .clk     (clk),
    .en      (en),
    .por_n   (por_n),
    .run     (run),
    .ready   (ready),
    .clk_out (clk_out)
  );

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %t: %s", $realtime, message);
  endtask

  // LOOP CLOCK MODEL
  // The loop runs only while run is high. Its first edge comes start_delay
  // after run rises, and the hold pulls clk low hold_delay after run falls,
  // cutting a high phase short if run falls inside one.
  realtime high_time   = 22.0;   // 20.3 MHz fast clamp, uneven duty
  realtime low_time    = 27.26;
  realtime start_delay = 200.0;
  realtime hold_delay  = 1.0;
  bit      stalled     = 1'b0;   // loop stops at the start of its next high phase
  int      edges       = 0;      // clk rising edges since run rose

  always begin : loop_clock
    clk = 1'b0;
    wait (run === 1'b1);
    edges = 0;
    fork
      begin : oscillate
        #(start_delay);
        forever begin
          wait (!stalled);
          edges++;
          clk = 1'b1;
          #(high_time);
          clk = 1'b0;
          #(low_time);
        end
      end
      begin
        wait (run !== 1'b1);
        #(hold_delay);
        disable oscillate;
      end
    join
  end

  // MONITORS
  realtime clk_out_rise;
  int      clk_out_pulses = 0;
  bit      opened         = 1'b0;
  bit      readied        = 1'b0;

  always @(posedge run) begin
    opened  = 1'b0;
    readied = 1'b0;
  end

  always @(posedge clk_out) begin
    clk_out_rise = $realtime;
    clk_out_pulses++;
    if (run !== 1'b1)
      fail("clk_out pulse while run is low");
    if (!opened) begin
      opened = 1'b1;
      if (edges != OPEN_EDGE)
        fail($sformatf("clk_out opened on clk edge %0d, expected %0d", edges, OPEN_EDGE));
    end
  end

  // Every clk_out pulse must be a whole clk high phase.
  always @(negedge clk_out) begin
    if ($realtime - clk_out_rise > high_time + 0.001 ||
        $realtime - clk_out_rise < high_time - 0.001)
      fail($sformatf("clk_out pulse of %0.3f ns, clk high time %0.3f ns",
                     $realtime - clk_out_rise, high_time));
  end

  always @(posedge ready) begin
    if ($realtime > 0) begin
      if (por_n !== 1'b1)
        fail("ready rose during power-on reset");
      if (en !== 1'b1)
        fail("ready rose while en is low");
      if (!readied) begin
        readied = 1'b1;
        if (edges != READY_EDGE)
          fail($sformatf("ready rose on clk edge %0d, expected %0d", edges, READY_EDGE));
      end
    end
  end

  // The ICG latch is open while clk is low, so its enable may change only
  // while clk is high, half a period away from the edge that closes it.
  always @(dut.u_icg.GATE) begin
    if ($realtime > 0 && por_n === 1'b1 && clk !== 1'b1)
      fail("ICG enable changed while clk was low");
  end

  always @(negedge run) begin
    if ($realtime > 0 && por_n === 1'b1) begin
      if (clk_out !== 1'b0)
        fail("run fell while clk_out was high");
      if (dut.u_icg.latched !== 1'b0)
        fail("run fell with the clock gate open");
    end
  end

  // SEQUENCES
  task automatic expect_outputs(input logic run_value, input logic ready_value,
                                input string when);
    if (run !== run_value || ready !== ready_value || clk_out !== 1'b0)
      fail($sformatf("%s: run %b ready %b clk_out %b, expected %b %b 0",
                     when, run, ready, clk_out, run_value, ready_value));
  endtask

  task automatic wait_ready(input string when);
    fork : wait_for_ready
      wait (ready === 1'b1);
      #((READY_EDGE + 20) * (high_time + low_time) + start_delay);
    join_any
    disable wait_for_ready;
    if (ready !== 1'b1)
      fail($sformatf("%s: ready did not rise", when));
  endtask

  task automatic enable(input string when);
    en = 1'b1;
    #0.1;
    if (run !== 1'b1)
      fail($sformatf("%s: run did not rise at once", when));
    wait_ready(when);
  endtask

  // Drop en at a given fraction of the clock period after a rising edge.
  task automatic disable_at(input real fraction, input string when);
    int pulses;
    @(posedge clk);
    #(fraction * (high_time + low_time) + 0.3);
    pulses = clk_out_pulses;
    en = 1'b0;
    #0.1;
    if (ready !== 1'b0)
      fail($sformatf("%s: ready did not fall at once", when));

    fork : wait_for_run
      wait (run === 1'b0);
      #(10 * (high_time + low_time));
    join_any
    disable wait_for_run;
    if (run !== 1'b0)
      fail($sformatf("%s: run did not fall", when));
    if (clk_out_pulses - pulses != SYNC_PULSES)
      fail($sformatf("%s: %0d clk_out pulses after en fell, expected %0d",
                     when, clk_out_pulses - pulses, SYNC_PULSES));

    #(2 * (high_time + low_time));
    expect_outputs(1'b0, 1'b0, when);
    if (clk !== 1'b0)
      fail($sformatf("%s: clk not held low", when));
  endtask

  // Drop en while the loop clock is stopped low after a given number of edges.
  task automatic disable_stopped(input int after_edges, input string when);
    stalled = (after_edges == 0);
    en = 1'b1;
    #0.1;
    if (after_edges > 0) begin
      wait (edges == after_edges);
      stalled = 1'b1;
    end
    #1000;
    en = 1'b0;
    #0.1;
    if (run !== 1'b0)
      fail($sformatf("%s: run did not fall with the clock stopped", when));
    expect_outputs(1'b0, 1'b0, when);
    stalled = 1'b0;
    #1000;
  endtask

  // Pulse en for less than one clock period from idle.
  task automatic glitch(input realtime width, input realtime delay, input string when);
    int pulses;
    pulses = clk_out_pulses;
    start_delay = delay;
    en = 1'b1;
    #(width);
    en = 1'b0;
    #(2 * (high_time + low_time));
    expect_outputs(1'b0, 1'b0, when);
    if (clk_out_pulses != pulses)
      fail($sformatf("%s: clk_out pulsed", when));
    start_delay = 200.0;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 12);

    // Power-up with en tied high, por_n unknown until the supply has risen
    en = 1'b1;
    #1;
    por_n = 1'b0;
    #2000;
    expect_outputs(1'b0, 1'b0, "power-on reset");
    if (edges != 0 || clk !== 1'b0)
      fail("clk ran during power-on reset");
    por_n = 1'b1;
    #0.1;
    if (run !== 1'b1)
      fail("run did not rise after power-on reset");
    wait_ready("power-up");

    // Disable at eight phases, each followed by a fresh enable
    for (int phase = 0; phase < 8; phase++) begin
      disable_at(phase / 8.0, $sformatf("disable at phase %0d/8", phase));
      #500;
      enable($sformatf("enable after phase %0d/8", phase));
    end
    disable_at(0.5, "disable before stopped-clock cases");

    // Stopped clock
    disable_stopped(0, "loop never started");
    disable_stopped(4, "loop stopped after 4 edges");
    enable("enable after stopped clock");
    disable_at(0.25, "disable after stopped clock");

    // Short enable pulses
    glitch(0.6 * (high_time + low_time), 200.0, "glitch before the first edge");
    glitch(0.9 * (high_time + low_time), 5.0, "glitch over one edge");
    glitch(1.9 * (high_time + low_time), 5.0, "glitch over two edges");
    enable("enable after glitches");
    disable_at(0.75, "disable after glitches");

    // Slowest clock
    high_time = 350.0;
    low_time  = 419.2;
    enable("enable at 1.3 MHz");
    disable_at(0.375, "disable at 1.3 MHz");

    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog
  initial begin
    #50ms;
    fail("bench timed out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
