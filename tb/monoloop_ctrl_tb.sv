// Self-checking testbench of monoloop_ctrl driven by a model of the loop clock.
`timescale 1ns / 1ps

module monoloop_ctrl_tb;

  localparam int GATE_EDGE   = 8;    // clk edge that sets the ICG enable
  localparam int OPEN_EDGE   = 9;    // first clk edge passed to clk_out
  localparam int READY_EDGE  = 512;  // clk edge on which ready rises
  localparam int SYNC_PULSES = 3;    // clk_out pulses after en falls

  logic en       = 1'b1;  // tied high while the supply rises
  logic en_late  = 1'b1;
  logic por_n;
  logic osc      = 1'b0;
  logic run_late = 1'b0;
  wire  clk;
  wire  run;
  wire  run_seen;
  wire  ready;
  wire  clk_out;

  int    failures = 0;
  string step     = "power-up";  // sequence in progress, for the failure lines

  monoloop_ctrl dut (
    .clk     (clk),
    .en      (en),
    .en_late (en_late),
    .por_n   (por_n),
    .run     (run),
    .ready   (ready),
    .clk_out (clk_out)
  );

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %t in %s: %s", $realtime, step, message);
  endtask

  // EN_LATE CELL MODEL
  // en_late follows a rise of en after late_rise and a fall after late_fall.
  // A change of en cancels the one still pending.
  realtime late_rise  = 20.0;
  realtime late_fall  = 10000.0;
  int      en_changes = 0;

  task automatic follow_en(input int change, input logic value);
    #(value === 1'b1 ? late_rise : late_fall);
    if (change == en_changes)
      en_late = value;
  endtask

  always @(en) begin
    en_changes++;
    fork
      follow_en(en_changes, en);
    join_none
  end

  // LOOP CLOCK MODEL
  // The core runs while run is high and makes its first edge start_delay
  // after run rises. The output buffer forces clk low while run is low
  // (clk = osc & run), and the hold acts hold_delay after run changes, so a
  // fall of run cuts a high phase short. The core can stop in either phase.
  realtime high_time   = 22.0;   // 20.3 MHz fast clamp, uneven duty
  realtime low_time    = 27.26;
  realtime start_delay = 200.0;
  realtime hold_delay  = 1.0;
  bit      stop_high   = 1'b0;   // core stops at the end of its high phase
  bit      stop_low    = 1'b0;   // core stops before its next rising edge
  int      edges       = 0;      // clk rising edges since run or en rose

  always @(run) run_late <= #(hold_delay) run;
  assign run_seen = hold_delay > 0.0 ? run_late : run;
  assign clk      = osc & run_seen;

  always begin : core
    osc = 1'b0;
    wait (run_seen === 1'b1);
    fork
      begin : oscillate
        #(start_delay);
        forever begin
          wait (!stop_low);
          osc = 1'b1;
          #(high_time);
          wait (!stop_high);
          osc = 1'b0;
          #(low_time);
        end
      end
      begin
        wait (run_seen !== 1'b1);
        disable oscillate;
      end
    join
  end

  always @(posedge run or posedge en) edges = 0;
  always @(posedge clk) edges++;

  function automatic realtime period();
    return high_time + low_time;
  endfunction

  // MONITORS
  realtime clk_out_rise;
  int      clk_out_pulses = 0;
  bit      pulse_open     = 1'b0;
  bit      opened         = 1'b0;

  always @(posedge run) begin
    opened = 1'b0;
    if ($realtime > 0 && en !== 1'b1)
      fail("run rose while en is low");
  end

  always @(posedge clk_out) begin
    clk_out_rise = $realtime;
    clk_out_pulses++;
    pulse_open = 1'b1;
    if (run !== 1'b1)
      fail("clk_out pulse while run is low");
    if (!opened) begin
      opened = 1'b1;
      if (edges != OPEN_EDGE)
        fail($sformatf("clk_out opened on clk edge %0d, expected %0d", edges, OPEN_EDGE));
    end
  end

  // Every clk_out pulse must be a whole clk high phase. Only a core stopped
  // high may stretch one, until run falls.
  always @(negedge clk_out) begin
    if (pulse_open) begin
      pulse_open = 1'b0;
      if ($realtime - clk_out_rise < high_time - 0.001)
        fail($sformatf("clk_out runt pulse of %0.3f ns, clk high time %0.3f ns",
                       $realtime - clk_out_rise, high_time));
      else if ($realtime - clk_out_rise > high_time + 0.001 && !stop_high)
        fail($sformatf("clk_out pulse of %0.3f ns, clk high time %0.3f ns",
                       $realtime - clk_out_rise, high_time));
    end
  end

  // Every rise of ready must follow a whole count with en high throughout.
  always @(posedge ready) begin
    if ($realtime > 0) begin
      if (por_n !== 1'b1)
        fail("ready rose during power-on reset");
      if (en !== 1'b1)
        fail("ready rose while en is low");
      if (edges != READY_EDGE)
        fail($sformatf("ready rose on clk edge %0d after en rose, expected %0d",
                       edges, READY_EDGE));
    end
  end

  // The ICG latch is open while clk is low, so its enable may change only
  // while clk is high, half a period away from the edge that closes it. The
  // clear by run is exempt, because the loop holds clk low from then on.
  always @(dut.u_icg.GATE) begin
    if ($realtime > 0 && run === 1'b1 && clk !== 1'b1)
      fail("ICG enable changed while clk was low");
  end

  // With en_late still high, run falls only once the gate has closed.
  always @(negedge run) begin
    if ($realtime > 0 && por_n === 1'b1 && en_late === 1'b1) begin
      if (clk_out !== 1'b0)
        fail("run fell while clk_out was high");
      if (dut.u_icg.latched !== 1'b0)
        fail("run fell with the clock gate open");
    end
  end

  // SEQUENCES
  task automatic expect_outputs(input logic run_value, input logic ready_value);
    if (run !== run_value || ready !== ready_value || clk_out !== 1'b0)
      fail($sformatf("run %b ready %b clk_out %b, expected %b %b 0",
                     run, ready, clk_out, run_value, ready_value));
  endtask

  task automatic wait_ready();
    fork : wait_for_ready
      wait (ready === 1'b1);
      #((READY_EDGE + 20) * period() + start_delay);
    join_any
    disable wait_for_ready;
    if (ready !== 1'b1)
      fail("ready did not rise");
  endtask

  task automatic start(input string when);
    step = when;
    en = 1'b1;
    #0.1;
    if (run !== 1'b1)
      fail("run did not rise at once");
  endtask

  task automatic enable(input string when);
    start(when);
    wait_ready();
  endtask

  task automatic wait_run_low();
    fork : wait_for_run
      wait (run === 1'b0);
      #(10 * period());
    join_any
    disable wait_for_run;
    if (run !== 1'b0)
      fail("run did not fall");
  endtask

  task automatic expect_idle();
    #(2 * period());
    expect_outputs(1'b0, 1'b0);
    if (clk !== 1'b0)
      fail("clk not held low");
  endtask

  // Drop en at a given fraction of the clock period after a rising edge.
  // en_late must still be high when run falls, so a running clock never
  // needs it.
  task automatic disable_at(input real fraction, input string when);
    int pulses;
    step = when;
    @(posedge clk);
    #(fraction * period() + 0.3);
    pulses = clk_out_pulses;
    en = 1'b0;
    #0.1;
    if (ready !== 1'b0)
      fail("ready did not fall at once");

    wait_run_low();
    if (en_late !== 1'b1)
      fail("run fell only after en_late");
    if (clk_out_pulses - pulses != SYNC_PULSES)
      fail($sformatf("%0d clk_out pulses after en fell, expected %0d",
                     clk_out_pulses - pulses, SYNC_PULSES));
    expect_idle();
  endtask

  // Drop en at a fraction of the period after clk edge number at_edge from a
  // fresh start, around the edge that sets the ICG enable. Before that edge
  // run falls at once, from it on the gate passes SYNC_PULSES whole pulses.
  task automatic disable_near_opening(input int at_edge, input real fraction,
                                      input string when);
    int pulses;
    int expected;
    start(when);
    wait (edges == at_edge);
    #(fraction * period() + 0.3);
    pulses = clk_out_pulses;
    en = 1'b0;
    expected = at_edge >= GATE_EDGE ? SYNC_PULSES : 0;

    wait_run_low();
    if (clk_out_pulses - pulses != expected)
      fail($sformatf("%0d clk_out pulses after en fell, expected %0d",
                     clk_out_pulses - pulses, expected));
    expect_idle();
    #500;
  endtask

  // Stop the core in its high or low phase after a number of edges with en
  // high, then drop en. Once the gate has started to open, run must wait for
  // en_late and then fall with no clk edge, leaving clk_out low.
  task automatic disable_stopped(input int after_edges, input bit high,
                                 input string when);
    stop_low = (after_edges == 0);
    start(when);
    if (after_edges > 0) begin
      wait (edges == after_edges);
      if (high)
        stop_high = 1'b1;
      else
        stop_low = 1'b1;
    end
    #1000;
    en = 1'b0;
    #0.1;
    if (ready !== 1'b0)
      fail("ready did not fall at once");

    if (after_edges < GATE_EDGE) begin
      if (run !== 1'b0)
        fail("run did not fall at once");
    end else begin
      #(late_fall - 1.0);
      if (run !== 1'b1)
        fail("run fell before en_late");
      wait (en_late === 1'b0);
      #0.1;
      if (run !== 1'b0)
        fail("run did not fall with en_late");
    end

    #(hold_delay + 0.1);
    expect_outputs(1'b0, 1'b0);
    if (clk !== 1'b0)
      fail("clk not held low");
    stop_high = 1'b0;
    stop_low  = 1'b0;
    #1000;
    if (clk !== 1'b0 || clk_out !== 1'b0)
      fail("clock ran again with run low");
  endtask

  // Drop en on a running clock and stop the core a few edges later, while
  // the gate is still closing.
  task automatic stop_while_closing(input int after_edges, input bit high,
                                    input string when);
    int fall_edges;
    step = when;
    @(posedge clk);
    #(0.5 * period());
    en = 1'b0;
    fall_edges = edges;
    wait (edges == fall_edges + after_edges);
    if (high)
      stop_high = 1'b1;
    else
      stop_low = 1'b1;

    wait (en_late === 1'b0);
    #0.1;
    if (run !== 1'b0)
      fail("run did not fall with en_late");
    #(hold_delay + 0.1);
    expect_outputs(1'b0, 1'b0);
    stop_high = 1'b0;
    stop_low  = 1'b0;
    #1000;
  endtask

  // Drop en for a number of clk periods once ready is high. ready must fall
  // at once and rise again only after a whole fresh count.
  task automatic drop_en(input real periods, input real fraction, input string when);
    step = when;
    @(posedge clk);
    #(fraction * period() + 0.3);
    en = 1'b0;
    #0.1;
    if (ready !== 1'b0)
      fail("ready did not fall at once");
    #(periods * period() - 0.1);
    start(when);
    wait_ready();
  endtask

  // Pulse en for less than one clock period from idle.
  task automatic glitch(input realtime width, input realtime delay, input string when);
    int pulses;
    step = when;
    pulses = clk_out_pulses;
    start_delay = delay;
    en = 1'b1;
    #(width);
    en = 1'b0;
    #(2 * period());
    expect_outputs(1'b0, 1'b0);
    if (clk_out_pulses != pulses)
      fail("clk_out pulsed");
    start_delay = 200.0;
  endtask

  int  stop_edges[5]   = '{4, 7, 8, 30, 600};
  real drop_periods[5] = '{0.5, 1.0, 2.0, 3.0, 20.0};

  initial begin
    $timeformat(-9, 2, " ns", 12);

    // Power-up with en tied high, por_n unknown until the supply has risen
    #1;
    por_n = 1'b0;
    #2000;
    expect_outputs(1'b0, 1'b0);
    if (edges != 0 || clk !== 1'b0)
      fail("clk ran during power-on reset");
    por_n = 1'b1;
    #0.1;
    if (run !== 1'b1)
      fail("run did not rise after power-on reset");
    wait_ready();

    // Disable at eight phases, each followed by a fresh enable
    for (int phase = 0; phase < 8; phase++) begin
      disable_at(phase / 8.0, $sformatf("disable at phase %0d/8", phase));
      #500;
      enable($sformatf("enable after phase %0d/8", phase));
    end
    disable_at(0.5, "disable before opening-edge cases");
    #500;

    // Disable around the gate's opening edge, with and without hold delay
    for (int hold = 0; hold < 2; hold++) begin
      hold_delay = hold;
      for (int at_edge = GATE_EDGE - 1; at_edge <= OPEN_EDGE; at_edge++)
        for (int phase = 0; phase < 8; phase++)
          disable_near_opening(at_edge, phase / 8.0,
                               $sformatf("hold %0d ns, disable at phase %0d/8 of edge %0d",
                                         hold, phase, at_edge));
    end
    hold_delay = 1.0;

    // Stopped clock, in either phase, before and after the gate opens
    for (int hold = 0; hold < 2; hold++) begin
      hold_delay = hold;
      disable_stopped(0, 1'b0, $sformatf("hold %0d ns, loop never started", hold));
      foreach (stop_edges[i]) begin
        disable_stopped(stop_edges[i], 1'b1, $sformatf("hold %0d ns, stopped high after %0d edges",
                                                       hold, stop_edges[i]));
        disable_stopped(stop_edges[i], 1'b0, $sformatf("hold %0d ns, stopped low after %0d edges",
                                                       hold, stop_edges[i]));
      end
    end
    hold_delay = 1.0;

    // Core stopped while the gate closes, en_late at its longest
    late_fall = 60000.0;
    enable("enable before stop while closing");
    stop_while_closing(1, 1'b1, "stopped high 1 edge after en fell");
    enable("enable after stop while closing");
    stop_while_closing(2, 1'b0, "stopped low 2 edges after en fell");
    late_fall = 10000.0;
    enable("enable after stopped clock");
    disable_at(0.25, "disable after stopped clock");

    // Short and long drops of en once ready is high, and one during the count
    #500;
    enable("enable before drops");
    foreach (drop_periods[i]) begin
      drop_en(drop_periods[i], 0.125,
              $sformatf("en low for %0.1f periods at phase 1/8", drop_periods[i]));
      drop_en(drop_periods[i], 0.625,
              $sformatf("en low for %0.1f periods at phase 5/8", drop_periods[i]));
    end
    drop_en(12000.0 / period(), 0.25, "en low for 12 us, past en_late");
    disable_at(0.5, "disable before drop during the count");
    #500;
    start("en low for 1 period during the count");
    wait (edges == 100);
    #0.3;
    en = 1'b0;
    #(period());
    start("en low for 1 period during the count");
    wait_ready();
    disable_at(0.75, "disable after drops");

    // Short enable pulses
    glitch(0.6 * period(), 200.0, "glitch before the first edge");
    glitch(0.9 * period(), 5.0, "glitch over one edge");
    glitch(1.9 * period(), 5.0, "glitch over two edges");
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
