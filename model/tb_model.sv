// Model charge against code

`timescale 1ns / 1ps

module tb_model;

  logic clk = 1'b0;
  logic cmp;

  cptrim_model model (
    .clk      (clk),
    .code     (6'd32),
    .trim_mode(1'b0),
    .en_rep   (1'b0),
    .prech    (1'b0),
    .strobe   (1'b0),
    .half_off (1'b0),
    .cmp      (cmp)
  );

  // Take one parameter from the command line, which must give it
  task automatic take(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $fatal(1, "tb_model: +%s is missing", name);
    end
  endtask

  initial begin
    real phase;

    take("i_base", model.i_base);
    take("i_bit0", model.i_bit[0]);
    take("i_bit1", model.i_bit[1]);
    take("i_bit2", model.i_bit[2]);
    take("i_bit3", model.i_bit[3]);
    take("i_bit4", model.i_bit[4]);
    take("i_bit5", model.i_bit[5]);
    take("i_half", model.i_half);
    take("i_dn", model.i_dn);
    take("t_overlap", model.t_overlap);
    take("q_overlap", model.q_overlap);
    if (!$value$plusargs("phase=%f", phase)) phase = 0.0;

    // Print every code's charge a cycle in trim mode, or in normal mode at a phase error
    for (int code = 0; code < 64; code++)
      if ($test$plusargs("phase"))
        $display("charge %0d %.9e", code, model.normal_charge(6'(code), phase));
      else
        $display("charge %0d %.9e", code, model.charge(6'(code)));
    $display("tb_model finished");
    $finish;
  end

endmodule
