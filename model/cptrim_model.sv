// Trimmed charge pump model

`timescale 1ns / 1ps

module cptrim_model (
  input  logic       clk,
  input  logic [5:0] code,
  input  logic       trim_mode,
  input  logic       en_rep,
  input  logic       prech,
  input  logic       strobe,
  input  logic       half_off,
  output logic       cmp
);

  // Main pump, from the block run at the corner (A, s, C)
  real i_base = 16.8e-6;
  real i_bit [0:5] = '{0.1e-6, 0.2e-6, 0.4e-6, 0.8e-6, 1.6e-6, 3.2e-6};
  real i_half = 0.05e-6;
  real i_dn = 20.0e-6;
  real t_overlap = 2.0e-9;
  real q_overlap = 0.0;

  // Normal-mode overlap and its charge, set values that no bench measures yet
  real t_normal = 0.4e-9;
  real q_normal = 0.0;

  // Replica against the main pump
  real replica_up_offset = 0.0;
  real replica_dn_offset = 0.0;
  real replica_q_offset = 0.0;

  // Replica node, buffer and comparator (F, V)
  real c_rep = 0.18e-12;
  real vdd = 1.8;
  real v_low = 0.2;
  real v_high = 1.6;
  real cpout = 0.9;
  real buffer_offset = 0.0;
  real comparator_offset = 0.0;

  real v_rep = 0.9;

  // Up current of a pump at a code
  function automatic real up_current(input logic [5:0] at_code, input logic half_on);
    real current;
    current = i_base + (half_on ? i_half : 0.0);
    for (int k = 0; k < 6; k++)
      if (at_code[k]) current += i_bit[k];
    return current;
  endfunction

  // Charge a cycle of the main pump in trim mode, where the PFD clocks both sides from ref
  function automatic real charge(input logic [5:0] at_code);
    return (up_current(at_code, 1'b1) - i_dn) * t_overlap + q_overlap;
  endfunction

  // Charge a cycle of the main pump in normal mode; phase > 0 is fb late, so the up pulse is longer
  function automatic real normal_charge(input logic [5:0] at_code, input real phase);
    real up_width, dn_width;
    up_width = t_normal + (phase > 0.0 ? phase : 0.0);
    dn_width = t_normal + (phase < 0.0 ? -phase : 0.0);
    return up_current(at_code, 1'b1) * up_width - i_dn * dn_width + q_normal;
  endfunction

  // Pin current of the main pump in test mode, tm_up and tm_dn both held
  function automatic real residual(input logic [5:0] at_code);
    return up_current(at_code, 1'b1) - i_dn;
  endfunction

  // Charge a cycle of the replica, its half cell off while it decides
  function automatic real replica_charge(input logic [5:0] at_code, input logic half_on);
    return (up_current(at_code, half_on) + replica_up_offset) * t_overlap
           - (i_dn + replica_dn_offset) * t_overlap + q_overlap + replica_q_offset;
  endfunction

  // Buffer output, which precharges the replica node and is the comparator's reference
  function automatic real v_buf();
    return cpout + buffer_offset;
  endfunction

  // Precharge or integrate one overlap pulse on each rising edge
  always @(posedge clk)
    if (trim_mode && en_rep) begin
      if (prech) begin
        v_rep = v_buf();
      end else begin
        v_rep = v_rep + replica_charge(code, !half_off) / c_rep;
        if (v_rep > v_high) v_rep = v_high;
        if (v_rep < v_low)  v_rep = v_low;
      end
    end

  // Latch the sign of rep against vbuf on the strobe
  initial cmp = 1'b0;

  always @(posedge strobe)
    cmp <= #1ns (v_rep - v_buf() > comparator_offset);

endmodule
