// Trim search for d_cosim

`timescale 1ns / 1ps

// d_cosim hands its first listed net to the leftmost bit of each vector, so
// both vectors are declared ascending and bit 0 is the first net of the list.
module cptrim_ctrl_cosim (
  input  logic [0:10] inputs,
  output logic [0:12] outputs
);

  logic       clk;
  logic       cmp;
  logic [5:0] code;
  logic       trim_mode;
  logic       en_trim;
  logic       en_rep;
  logic       prech;
  logic       strobe;
  logic       half_off;
  logic       done;

  assign clk = inputs[0];
  assign cmp = inputs[10];

  cptrim_ctrl ctrl (
    .clk      (clk),
    .rst_n    (inputs[1]),
    .trim_en  (inputs[2]),
    .code_frc (inputs[3]),
    .code_in  ({inputs[9], inputs[8], inputs[7], inputs[6], inputs[5], inputs[4]}),
    .cmp      (cmp),
    .code     (code),
    .trim_mode(trim_mode),
    .en_trim  (en_trim),
    .en_rep   (en_rep),
    .prech    (prech),
    .strobe   (strobe),
    .half_off (half_off),
    .done     (done)
  );

  assign outputs = {code[0], code[1], code[2], code[3], code[4], code[5],
                    trim_mode, en_trim, en_rep, prech, strobe, half_off, done};

  // Report the search as it runs
  int unsigned cycles;
  int          bit_index;

  initial $timeformat(-9, 2, " ns", 12);

  always @(posedge clk)
    if (trim_mode) cycles <= cycles + 1;

  // Print 10 ps after an edge, once every output of that edge has settled
  always @(posedge trim_mode) begin
    cycles    = 0;
    bit_index = 5;
    #0.01;
    $display("cptrim_ctrl: %t search started with code %0d, waking buffer and comparator",
             $realtime, code);
  end

  always @(posedge clk)
    if (strobe) begin
      $display("cptrim_ctrl: %t bit %0d %s, comparator %s, trial code %0d",
               $realtime, bit_index, cmp ? "cleared" : "kept",
               cmp ? "high (replica rose)" : "low (replica fell)", code);
      bit_index = bit_index - 1;
    end

  always @(posedge done) begin
    #0.01;
    $display("cptrim_ctrl: %t search done with code %0d after %0d cycles",
             $realtime, code, cycles);
  end

  always @(posedge inputs[3]) begin
    #0.01;
    $display("cptrim_ctrl: %t code forced to %0d", $realtime, code);
  end

endmodule
