// Reset testbench

`timescale 1ns / 1ps

module tb_reset;

  localparam realtime Period = 10ns;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n;
  logic       trim_en;
  logic       code_frc;
  logic [5:0] code_in;
  logic       cmp;
  logic [5:0] code;
  logic       trim_mode, en_trim, en_rep, prech, strobe, half_off, done;

  cptrim_ctrl dut (.*);

  always #(Period / 2) if (clock_on) clk = ~clk;

  int x_outputs = 0;
  int failures = 0;
  int checks = 0;

  // Count unknown output bits and check the reset values
  task automatic check_outputs(input string when);
    logic [12:0] outputs;
    int unknown;

    outputs = {code, trim_mode, en_trim, en_rep, prech, strobe, half_off, done};
    unknown = 0;
    foreach (outputs[i])
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
    x_outputs += unknown;
    checks++;

    if (unknown != 0) begin
      $display("FAIL %t: %0d outputs unknown %s (%b)", $realtime, unknown, when, outputs);
    end else if (outputs !== {6'd32, 7'b0}) begin
      failures++;
      $display("FAIL %t: outputs %b %s, expected code 32 and all low", $realtime, outputs, when);
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 12);

    // Hold reset with the clock stopped and the analog inputs unknown
    trim_en  = 1'b0;
    code_frc = 1'b0;
    code_in  = 'x;
    cmp      = 'x;
    #0.1ns rst_n = 1'b0;
    #2ns check_outputs("in reset with no clock edge");

    // Run the clock in reset
    clock_on = 1'b1;
    repeat (5) @(negedge clk) check_outputs("in reset with the clock running");

    // Release reset and idle
    #2ns rst_n = 1'b1;
    repeat (20) @(negedge clk) #1ns check_outputs("in idle after reset");

    // Reset in the middle of a search
    cmp = 1'b0;
    trim_en = 1'b1;
    repeat (40) @(posedge clk);
    if (!trim_mode) begin
      failures++;
      $display("FAIL %t: no search started after reset", $realtime);
    end
    #3ns rst_n = 1'b0;
    #0.5ns check_outputs("after reset during a search");
    trim_en = 1'b0;
    repeat (3) @(negedge clk) check_outputs("in reset after a search");
    #2ns rst_n = 1'b1;
    repeat (10) @(negedge clk) #1ns check_outputs("in idle after the second reset");

    $display("checked %0d points, %0d unknown output bits", checks, x_outputs);
    $display("x_outputs = %0d", x_outputs);
    $display("failures = %0d", failures);
    if (x_outputs != 0 || failures != 0) $fatal(1, "tb_reset failed");
    $display("tb_reset passed");
    $finish;
  end

endmodule
