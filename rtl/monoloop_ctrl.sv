// Enable, clock gate and ready sequencing for the monoloop loop clock.
module monoloop_ctrl (
  input  logic clk,
  input  logic en,
  input  logic por_n,
  output logic run,
  output logic ready,
  output logic clk_out
);

  // clk_out passes none of the first OPEN_EDGE clk pulses after run rises,
  // and ready rises on clk edge READY_EDGE. The loop settles to 1 % within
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
  logic [COUNT_WIDTH-1:0] count;
  logic                   gate_q;        // ICG enable
  logic                   gate_latched;  // ICG enable as the gate holds it
  logic                   ready_q;

  // LOOP ENABLE
  // run rises straight from en because clk only runs once run is high. It is
  // held by gate_latched until the gate has latched its enable low, so the last
  // clk_out pulse ends on its own falling edge.
  // Stopped clock: once gate_latched is low, run falls straight from en with no clk edge.
  assign run = por_n & (en | gate_latched);

  // SEQUENCER
  // Every flop but gate_latched is cleared while run is low, so a glitch on en
  // that started the loop leaves no state behind.
  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
      count   <= '0;
      gate_q  <= 1'b0;
      ready_q <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;

      if (!en_sync)
        count <= '0;
      else if (!ready_q)
        count <= count + 1'b1;

      gate_q  <= en_sync && count >= COUNT_WIDTH'(OPEN_COUNT);
      ready_q <= en_sync && (ready_q || count == COUNT_WIDTH'(READY_COUNT));
    end
  end

  // The ICG latch is transparent while clk is low, so sampling its enable on
  // the falling edge gives the state it holds for the next high phase.
  always_ff @(negedge clk or negedge por_n) begin
    if (!por_n)
      gate_latched <= 1'b0;
    else
      gate_latched <= gate_q;
  end

  // OUTPUTS
  assign ready = ready_q & en;

  sky130_fd_sc_hd__dlclkp_4 u_icg (
    .CLK  (clk),
    .GATE (gate_q),
    .GCLK (clk_out)
  );

endmodule
