// Trim search testbench

`timescale 1ns / 1ps

module tb_search;

  localparam realtime Period = 10ns;
  localparam int SearchCycles = 155;
  localparam int ParkedCycles = 6;
  localparam int FirstPrecharge = 32;
  localparam int CycleLimit   = 160;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       trim_en = 1'b0;
  logic       code_frc = 1'b0;
  logic [5:0] code_in = '0;
  logic       cmp = 1'b0;
  logic [5:0] code;
  logic       trim_mode, en_trim, en_rep, prech, strobe, half_off, done;

  cptrim_ctrl dut (.*);

  always #(Period / 2) clk = ~clk;

  int failures = 0;

  // Report the first failures only, to keep a bad run readable
  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL %t: %s", $realtime, message);
    if (failures == 20) $display("further failures are counted but not printed");
  endtask

  // Answer as a replica whose best code is best
  // The up current grows with the code, so a trial above best makes the
  // replica rise and the comparator latch high at the strobe.
  int best = 0;

  always @(posedge strobe) cmp <= #1ns (code > best);

  // Check that analog controls move only on falling edges
  realtime last_fall = 0;

  always @(negedge clk) last_fall = $realtime;

  always @(trim_mode, en_trim, en_rep, prech, strobe, half_off, done)
    if (rst_n && $realtime != last_fall)
      fail("a trim control moved away from a falling clk edge");

  bit forcing = 1'b0;

  always @(code)
    if (rst_n && !forcing && $realtime != last_fall)
      fail($sformatf("code moved to %0d away from a falling clk edge", code));

  // Check each bit's phases and trial code
  int bit_index;
  int precharge_edges, integrate_edges, decide_edges, wake_edges;
  int searched_bits;

  function automatic logic [5:0] expected_trial(int best_code, int k);
    return 6'((best_code >> (k + 1)) << (k + 1)) | 6'(1 << k);
  endfunction

  always @(posedge clk)
    if (trim_mode) begin
      if (!en_trim || !half_off) fail("en_trim or half_off low during the search");
      if (prech && strobe) fail("prech and strobe high together");
      if (!prech && !en_rep) fail("replica parked outside the wake");
      if (!prech && searched_bits == 0 && wake_edges != ParkedCycles)
        fail("replica started before the first integration without a full wake");

      if (prech && !en_rep) wake_edges++;
      else if (prech) precharge_edges++;
      else if (strobe) decide_edges++;
      else integrate_edges++;

      if ((prech || en_rep || strobe) && code !== expected_trial(best, bit_index))
        fail($sformatf("bit %0d trial code %0d, expected %0d",
                       bit_index, code, expected_trial(best, bit_index)));

      if (strobe) begin
        if (precharge_edges != (bit_index == 5 ? FirstPrecharge : 3) || integrate_edges != 16 ||
            decide_edges != 1)
          fail($sformatf("bit %0d saw %0d precharge, %0d integrate and %0d decide edges",
                         bit_index, precharge_edges, integrate_edges, decide_edges));
        precharge_edges = 0;
        integrate_edges = 0;
        decide_edges    = 0;
        bit_index--;
        searched_bits++;
      end
    end

  // Force a code while waking
  task automatic force_in_wake(input int best_code);
    repeat (2) @(posedge clk);
    #1ns forcing = 1'b1;
    code_in  = 6'(~best_code);
    code_frc = 1'b1;
    #0.1ns if (code !== code_in) fail("code_frc did not force the code during the wake");
    code_in = 6'd17;
    #0.1ns if (code !== 6'd17) fail("code did not follow code_in while forced");
    code_frc = 1'b0;
    #0.1ns if (code !== 6'd32) fail("code did not return after code_frc fell");
    forcing = 1'b0;
  endtask

  // Run one search and check its result
  task automatic search(input int best_code, input bit force_during_wake);
    int cycles_total, cycles_search;

    best = best_code;
    trim_en = 1'b0;
    repeat (6) @(posedge clk);
    #3ns trim_en = 1'b1;

    bit_index       = 5;
    searched_bits   = 0;
    wake_edges      = 0;
    precharge_edges = 0;
    integrate_edges = 0;
    decide_edges    = 0;

    cycles_total = 0;
    while (!trim_mode && cycles_total < CycleLimit) begin
      @(posedge clk or posedge trim_mode);
      if (clk && !trim_mode) cycles_total++;
    end

    // Let every output of the falling edge settle before checking
    #1ns;
    if (done) fail("done still high after the search started");
    if (code !== 6'd32) fail($sformatf("search started with code %0d", code));

    if (force_during_wake)
      fork
        force_in_wake(best_code);
      join_none

    cycles_search = 0;
    while (!done && cycles_total < 2 * CycleLimit) begin
      @(posedge clk or posedge done);
      if (clk && !done) begin
        cycles_search++;
        cycles_total++;
      end
    end

    #1ns;
    if (!done) fail($sformatf("best %0d: done never rose", best_code));
    if (cycles_search != SearchCycles)
      fail($sformatf("best %0d: search took %0d cycles", best_code, cycles_search));
    if (cycles_total > CycleLimit)
      fail($sformatf("best %0d: %0d cycles from trim_en to done", best_code, cycles_total));
    if (wake_edges != ParkedCycles)
      fail($sformatf("best %0d: replica parked for %0d wake cycles", best_code, wake_edges));
    if (searched_bits != 6) fail($sformatf("best %0d: %0d bits decided", best_code, searched_bits));
    if (code !== 6'(best_code))
      fail($sformatf("best %0d: search landed on %0d", best_code, code));
    if (trim_mode || en_trim || en_rep || prech || strobe || half_off)
      fail($sformatf("best %0d: trim controls still high after done", best_code));

    // Hold the result with trim_en still high
    repeat (40) @(posedge clk);
    if (!done || code !== 6'(best_code) || trim_mode)
      fail($sformatf("best %0d: result not held", best_code));
  endtask

  // Force the code after the search
  task automatic check_force(input int best_code);
    #1ns forcing = 1'b1;
    code_in  = 6'(best_code ^ 6'h2a);
    code_frc = 1'b1;
    #0.1ns if (code !== code_in) fail("code_frc did not force the code");
    code_in = 6'(best_code ^ 6'h15);
    #0.1ns if (code !== code_in) fail("code did not follow code_in while forced");
    code_frc = 1'b0;
    #0.1ns if (code !== 6'(best_code)) fail("code did not return to the result after code_frc fell");
    if (!done) fail("code_frc cleared done");
    forcing = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 12);

    // Reset
    #0.1ns rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #2ns rst_n = 1'b1;
    repeat (5) @(posedge clk);
    if (code !== 6'd32 || done) fail("wrong state after reset");

    // Search every best code
    $display("searching every best code from 0 to 63");
    for (int best_code = 0; best_code < 64; best_code++) begin
      search(best_code, best_code == 45);
      check_force(best_code);
      if (best_code % 16 == 15)
        $display("searched best codes 0 to %0d, %0d failures so far", best_code, failures);
    end

    // Keep done until the next rising trim_en
    trim_en = 1'b0;
    repeat (20) @(posedge clk);
    if (!done || code !== 6'd63) fail("done or code lost after trim_en fell");

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "tb_search failed");
    $display("tb_search passed");
    $finish;
  end

endmodule
