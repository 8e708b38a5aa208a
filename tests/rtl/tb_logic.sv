// Search logic around the macro model

`timescale 1ns / 1ps

module tb_logic;

  localparam realtime Period = 10ns;
  localparam int CycleLimit = 160;
  localparam real Nominal = 20e-6;
  localparam real Step = 0.1e-6;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       trim_en = 1'b0;
  logic       code_frc = 1'b0;
  logic [5:0] code_in = '0;
  logic       cmp;
  logic [5:0] code;
  logic       trim_mode, en_trim, en_rep, prech, strobe, half_off, done;

  cptrim_ctrl dut (.*);

  cptrim_model model (
    .clk      (clk),
    .code     (code),
    .trim_mode(trim_mode),
    .en_rep   (en_rep),
    .prech    (prech),
    .strobe   (strobe),
    .half_off (half_off),
    .cmp      (cmp)
  );

  always #(Period / 2) clk = ~clk;

  int failures = 0;
  int cases = 0;
  int exact = 0;
  int worst_cycles = 0;

  // Report the first failures only, to keep a bad run readable
  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL %t: %s", $realtime, message);
    if (failures == 20) $display("further failures are counted but not printed");
  endtask

  // Set the main pump's mismatch at mid-code, in % of nominal, with ideal unit bits
  task automatic set_mismatch(input real mismatch_pct);
    for (int k = 0; k < 6; k++) model.i_bit[k] = Step * (1 << k);
    model.i_half = Step / 2;
    model.i_dn = Nominal;
    model.i_base = Nominal * (1.0 + mismatch_pct / 100) - 32 * Step - model.i_half;
  endtask

  function automatic real residual_magnitude(input int at_code);
    real residual;
    residual = model.residual(6'(at_code));
    return residual < 0 ? -residual : residual;
  endfunction

  // Distance from the trimmed code to the nearest of the codes with the smallest residual
  function automatic int code_distance(input int trimmed);
    real smallest;
    int distance;
    smallest = residual_magnitude(0);
    for (int c = 1; c < 64; c++)
      if (residual_magnitude(c) < smallest) smallest = residual_magnitude(c);
    distance = 64;
    for (int c = 0; c < 64; c++)
      if (residual_magnitude(c) <= smallest + 1e-12 && (trimmed > c ? trimmed - c : c - trimmed) < distance)
        distance = trimmed > c ? trimmed - c : c - trimmed;
    return distance;
  endfunction

  // Run one trim and check its code and time
  task automatic trim(input real mismatch_pct);
    int cycles, distance;

    set_mismatch(mismatch_pct);
    cases++;

    trim_en = 1'b0;
    repeat (6) @(posedge clk);
    #3ns trim_en = 1'b1;

    // Count reference cycles from trim_en until done rises again
    cycles = 0;
    while (done && cycles <= CycleLimit) begin
      @(posedge clk);
      cycles++;
    end
    while (!done && cycles <= CycleLimit) begin
      @(posedge clk);
      cycles++;
    end
    #1ns;
    if (cycles > worst_cycles) worst_cycles = cycles;
    if (!done) begin
      fail($sformatf("mismatch %.4f %%: done not risen %0d cycles after trim_en", mismatch_pct, cycles));
      return;
    end
    if (cycles > CycleLimit)
      fail($sformatf("mismatch %.4f %%: done rose %0d cycles after trim_en", mismatch_pct, cycles));

    distance = code_distance(code);
    if (distance == 0) exact++;
    if (distance > 1)
      fail($sformatf("mismatch %.4f %%: trimmed to code %0d, %0d codes from the ideal",
                     mismatch_pct, code, distance));
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 12);

    // Reset
    #0.1ns rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #2ns rst_n = 1'b1;
    repeat (5) @(posedge clk);

    // Small systematic errors of the replica chain, well within half a step
    model.q_overlap = 0.01e-15;
    model.comparator_offset = 0.5e-3;
    model.buffer_offset = 5e-3;

    // Mismatch from beyond code 63 to beyond code 0, in steps of a fifth of a code
    $display("sweeping the mismatch from -18 to +18 %% of nominal");
    for (int i = -180; i <= 180; i++)
      trim(i * 0.1);

    // Both sides of every half-step boundary, and the boundary itself
    $display("trimming at the half-step boundaries");
    for (int k = -36; k <= 35; k++) begin
      trim((k + 0.5) * 0.5 - 0.01);
      trim((k + 0.5) * 0.5);
      trim((k + 0.5) * 0.5 + 0.01);
    end

    // The comparator's offset and the replica's charge with the other sign
    $display("repeating the boundaries with the offsets reversed");
    model.q_overlap = -0.01e-15;
    model.comparator_offset = -0.5e-3;
    model.buffer_offset = -5e-3;
    for (int k = -36; k <= 35; k++) begin
      trim((k + 0.5) * 0.5 - 0.01);
      trim((k + 0.5) * 0.5 + 0.01);
    end

    // Reset in the middle of a search, then a whole trim
    $display("resetting in the middle of a search");
    model.q_overlap = 0.01e-15;
    model.comparator_offset = 0.5e-3;
    model.buffer_offset = 5e-3;
    set_mismatch(4.3);
    cases++;
    trim_en = 1'b0;
    repeat (4) @(posedge clk);
    #3ns trim_en = 1'b1;
    repeat (80) @(posedge clk);
    #2ns rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1ns;
    if (done || code !== 6'd32 || en_rep || prech)
      fail($sformatf("reset mid-search left done %b, code %0d, en_rep %b, prech %b", done, code, en_rep, prech));
    #1ns rst_n = 1'b1;
    repeat (5) @(posedge clk);
    trim(4.3);

    // trim_en dropped during a search and raised again before done: the search runs on
    $display("dropping and raising trim_en during a search");
    set_mismatch(-7.7);
    cases++;
    trim_en = 1'b0;
    repeat (6) @(posedge clk);
    #3ns trim_en = 1'b1;
    repeat (40) @(posedge clk);
    #3ns trim_en = 1'b0;
    repeat (10) @(posedge clk);
    #3ns trim_en = 1'b1;
    begin
      int cycles = 50;
      while (!done && cycles <= CycleLimit) begin
        @(posedge clk);
        cycles++;
      end
      #1ns;
      if (!done || cycles > CycleLimit)
        fail($sformatf("trim_en dropped and raised: done %b after %0d cycles", done, cycles));
      else if (code_distance(code) > 1)
        fail($sformatf("trim_en dropped and raised: code %0d, %0d codes from the ideal", code, code_distance(code)));
    end

    // Code forced during a search and after it
    $display("forcing the code during and after a search");
    set_mismatch(2.1);
    cases++;
    trim_en = 1'b0;
    repeat (6) @(posedge clk);
    #3ns trim_en = 1'b1;
    repeat (30) @(posedge clk);
    #3ns code_in = 6'd17;
    code_frc = 1'b1;
    #1ns;
    if (code !== 6'd17) fail($sformatf("forced 17 during a search, code reads %0d", code));
    repeat (3) @(posedge clk);
    #3ns code_frc = 1'b0;
    begin
      int cycles = 33;
      while (!done && cycles <= CycleLimit) begin
        @(posedge clk);
        cycles++;
      end
      #1ns;
      if (!done || cycles > CycleLimit)
        fail($sformatf("force during a search: done %b after %0d cycles", done, cycles));
    end
    begin
      logic [5:0] trimmed;
      trimmed = code;
      #3ns code_in = 6'd50;
      code_frc = 1'b1;
      #1ns;
      if (code !== 6'd50) fail($sformatf("forced 50 after a search, code reads %0d", code));
      repeat (4) @(posedge clk);
      #3ns code_frc = 1'b0;
      #1ns;
      if (code !== trimmed) fail($sformatf("force released after a search, code reads %0d against %0d", code, trimmed));
    end
    trim(2.1);

    $display("%0d trims, %0d on the ideal code, at most %0d cycles from trim_en to done",
             cases, exact, worst_cycles);
    $display("failures = %0d", failures);
    $display("tb_logic finished");
    if (failures == 0) $display("tb_logic passed");
    $finish;
  end

endmodule
