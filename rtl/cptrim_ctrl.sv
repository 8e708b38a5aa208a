// Charge pump trim search

module cptrim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim_en,
  input  logic       code_frc,
  input  logic [5:0] code_in,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       trim_mode,
  output logic       en_trim,
  output logic       en_rep,
  output logic       prech,
  output logic       strobe,
  output logic       half_off,
  output logic       done
);

  localparam int WakeCycles      = 35;
  localparam int SwapCycles      = 6;
  localparam int PrechargeCycles = 3;
  localparam int IntegrateCycles = 16;
  localparam logic [5:0] MidCode = 6'd32;

  typedef enum logic [2:0] {
    Idle,
    Wake,
    Precharge,
    Integrate,
    Decide
  } state_t;

  state_t     state;
  logic [5:0] count;
  logic [2:0] bit_index;
  logic [5:0] trial;
  logic       finished;
  logic       active;
  logic [5:0] code_held;
  logic       gated_clk;
  logic       decide_clk;
  logic       hold_clk;

  // Synchronise reset release
  logic [1:0] reset_pipe;
  logic       reset_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_sync_n = reset_pipe[1];

  // Synchronise trim_en and find its rising edge
  // These flops stay on the free-running clock. On the gated clock they would
  // never see trim_en rise while the search logic sleeps in idle.
  logic [2:0] trim_pipe;
  logic       trim_start;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) trim_pipe <= '0;
    else               trim_pipe <= {trim_pipe[1:0], trim_en};

  assign trim_start = trim_pipe[1] & ~trim_pipe[2];

  // Gate the search clock
  cptrim_clock_gate search_gate (
    .clk      (clk),
    .enable   (trim_start | (state != Idle)),
    .gated_clk(gated_clk)
  );

  // Clock the trial code only where it can change, at the start and at each decision.
  // The code register follows on the falling edge after such a cycle. Most of the search
  // registers then see one edge in 20, which halves the logic's current during trim.
  logic decide_cycle;
  logic hold_cycle;

  assign decide_cycle = state == Decide || (state == Idle && trim_start);
  assign hold_cycle   = (state == Wake && count == 6'(WakeCycles - 1)) ||
                        (state == Precharge && count == 6'(PrechargeCycles - 1)) ||
                        (state == Idle && finished && !done);

  cptrim_clock_gate decide_gate (
    .clk      (gated_clk),
    .enable   (decide_cycle),
    .gated_clk(decide_clk)
  );

  cptrim_clock_gate_low hold_gate (
    .clk      (clk),
    .enable   (hold_cycle),
    .gated_clk(hold_clk)
  );

  // Step the search
  always_ff @(posedge gated_clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      state <= Idle;
      count <= '0;
    end else begin
      case (state)
        Idle:
          if (trim_start) begin
            state <= Wake;
            count <= 6'(WakeCycles - 1);
          end

        Wake:
          if (count == 0) begin
            state <= Precharge;
            count <= 6'(PrechargeCycles - 1);
          end else begin
            count <= count - 1'b1;
          end

        Precharge:
          if (count == 0) begin
            state <= Integrate;
            count <= 6'(IntegrateCycles - 1);
          end else begin
            count <= count - 1'b1;
          end

        Integrate:
          if (count == 0) state <= Decide;
          else            count <= count - 1'b1;

        Decide:
          if (bit_index == 0) begin
            state <= Idle;
          end else begin
            state <= Precharge;
            count <= 6'(PrechargeCycles - 1);
          end

        default: state <= Idle;
      endcase
    end

  // Trial code and bit, on the decision clock
  // The comparator latches within 2 ns of the strobe, half a cycle before the
  // Decide edge, so cmp is sampled here without a synchroniser.
  always_ff @(posedge decide_clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      bit_index <= '0;
      trial     <= MidCode;
      finished  <= 1'b0;
    end else if (state == Idle) begin
      bit_index <= 3'd5;
      trial     <= MidCode;
      finished  <= 1'b0;
    end else begin
      if (cmp) trial[bit_index] <= 1'b0;

      if (bit_index == 0) begin
        finished <= 1'b1;
      end else begin
        trial[bit_index - 1'b1] <= 1'b1;
        bit_index <= bit_index - 1'b1;
      end
    end

  // Retime the analog controls on the falling edge
  // The overlap pulse ends 2 ns after the rising edge, so these move about
  // 3 ns after it and never during a pump pulse.
  always_ff @(negedge gated_clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      active    <= 1'b0;
      prech     <= 1'b0;
      en_rep    <= 1'b0;
      strobe    <= 1'b0;
      done      <= 1'b0;
    end else begin
      active    <= state != Idle;
      // The replica node and the replica's dump sit at vbuf from the start of the wake. The
      // replica starts, and the main pump parks, SwapCycles later, once both are there.
      prech     <= state == Wake || state == Precharge;
      en_rep    <= state != Idle && !(state == Wake && count >= 6'(WakeCycles - SwapCycles));
      strobe    <= state == Decide;
      done      <= finished;
    end

  // Code register, on the falling edge after a decision
  always_ff @(negedge hold_clk or negedge reset_sync_n)
    if (!reset_sync_n) code_held <= MidCode;
    else               code_held <= trial;

  assign trim_mode = active;
  assign en_trim   = active;
  assign half_off  = active;

  // Apply the forced code at once
  assign code = code_frc ? code_in : code_held;

endmodule

// Latch-based clock gate

module cptrim_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate_cell (
    .CLK (clk),
    .GATE(enable),
    .GCLK(gated_clk)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched <= enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule

// Latch-based clock gate for a falling-edge register
// The latch is open while the clock is high, so the enable set up after a rising
// edge lets the following falling edge through.

module cptrim_clock_gate_low (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  logic clk_b;
  logic gated_b;

  sky130_fd_sc_hd__clkinv_1 invert_cell (
    .A(clk),
    .Y(clk_b)
  );

  sky130_fd_sc_hd__dlclkp_1 gate_cell (
    .CLK (clk_b),
    .GATE(enable),
    .GCLK(gated_b)
  );

  sky130_fd_sc_hd__clkinv_1 restore_cell (
    .A(gated_b),
    .Y(gated_clk)
  );
`else
  logic enable_latched;

  always_latch
    if (clk) enable_latched <= enable;

  assign gated_clk = ~(~clk & enable_latched);
`endif

endmodule
