// Enable, clock gate and ready sequencing for the monoloop loop clock.
module monoloop_ctrl (
  input  logic clk,
  input  logic en,
  input  logic en_late,  // en with its fall delayed by 10 to 60 us, outside the logic
  input  logic por_n,
  output logic run,
  output logic ready,
  output logic clk_out
);

  // clk_out passes none of the first OPEN_EDGE clk pulses after run rises,
  // and ready rises on clk edge READY_EDGE after en rises, if en stays high
  // throughout. The loop settles to 1 % within
  // 10.4 us at slow and the core reaches at most 20.3 MHz at its fast clamp,
  // so 212 edges can pass before the frequency is settled. 512 leaves more
  // than twice that, and at the slow end ready is only late.
  localparam int OPEN_EDGE   = 8;
  localparam int READY_EDGE  = 512;
  localparam int COUNT_WIDTH = 10;

  // Two synchroniser edges and the register itself come before the count.
  localparam int OPEN_COUNT  = OPEN_EDGE - 3;
  localparam int READY_COUNT = READY_EDGE - 3;

  logic                   en_meta;
  logic                   en_sync;
  logic                   steady_meta;
  logic                   steady;        // en high since the count started
  logic [COUNT_WIDTH-1:0] count;
  logic                   gate_q;        // ICG enable
  logic                   gate_latched;  // ICG enable as the gate holds it
  logic                   ready_q;
  logic                   count_reset_n;
  logic                   latched_reset_n;

  // LOOP ENABLE
  // run rises straight from en because clk only runs once run is high. It
  // falls in one of three ways:
  // - If en falls before the edge that sets gate_q, run falls straight from en.
  // - Once gate_q is set, gate_q and then gate_latched hold run until the gate
  //   has latched its enable low, so run falls in that low phase and the last
  //   clk_out pulse is whole. The hold starts at gate_q rather than at
  //   gate_latched, because the clk fall that the loop forces after run falls
  //   raced the clear of gate_q into gate_latched and raised run again.
  // - If the clock has stopped with the gate open, en_late, which falls at
  //   least 10 us after en, drops the hold with no clk edge. The loop then
  //   holds clk low, which ends any clk_out pulse.
  // run also clears gate_q, and Yosys reports that loop. run only falls with
  // gate_q already low, unless por_n or en_late forces it, and then the clear
  // agrees with it.
  //
  // The clears are computed in always_comb, which runs once at time zero after
  // the registers wait on them. A reset held low from power-up then clears the
  // registers in simulation as it clears the kit's level-sensitive flip-flops.
  always_comb begin
    run             = por_n & (en | en_late & (gate_q | gate_latched));
    count_reset_n   = por_n & en;
    latched_reset_n = por_n & en_late;
  end

  // GATE
  // These registers are cleared while run is low, so a glitch on en that
  // started the loop leaves no state behind. gate_q stays set until en_sync
  // falls, because an en drop too short for the synchroniser still clears the
  // count.
  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
      gate_q  <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
      gate_q  <= en_sync && (gate_q || count >= COUNT_WIDTH'(OPEN_COUNT));
    end
  end

  // The ICG latch is transparent while clk is low, so sampling its enable on
  // the falling edge gives the state it holds for the next high phase. en_late
  // clears it too, because a clock stopped low leaves no edge to do so.
  always_ff @(negedge clk or negedge latched_reset_n) begin
    if (!latched_reset_n)
      gate_latched <= 1'b0;
    else
      gate_latched <= gate_q;
  end

  // READY COUNT
  // Every drop of en clears the count at once, however short, and the count
  // restarts through its own synchroniser once en is back. steady_meta can go
  // metastable when the clear is released near a clk edge, and steady gives it
  // a cycle to settle. count and ready_q keep their cleared value until steady
  // rises, so their release needs no timing against clk.
  always_ff @(posedge clk or negedge count_reset_n) begin
    if (!count_reset_n) begin
      steady_meta <= 1'b0;
      steady      <= 1'b0;
      count       <= '0;
      ready_q     <= 1'b0;
    end else begin
      steady_meta <= 1'b1;
      steady      <= steady_meta;

      if (steady && !ready_q)
        count <= count + 1'b1;

      if (count == COUNT_WIDTH'(READY_COUNT))
        ready_q <= 1'b1;
    end
  end

  // OUTPUTS
  assign ready = ready_q & en;

  sky130_fd_sc_hd__dlclkp_4 u_icg (
    .CLK  (clk),
    .GATE (gate_q),
    .GCLK (clk_out)
  );

endmodule
