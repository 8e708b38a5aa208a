// Wake from idle testbench

`timescale 1ns / 1ps

module tb_wake;

  localparam realtime Period = 10ns;
  localparam int CycleLimit = 160;
  localparam int IdleCycles = 20;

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
  int best = 0;
  int seed = 1;

  always @(posedge strobe) cmp <= #1ns (code > best);

  // Catch done rising
  bit done_rose = 1'b0;

  always @(posedge done) done_rose = 1'b1;

  // Count search clock edges
  int gated_edges = 0;

  always @(posedge dut.gated_clk) gated_edges++;

  // Assert trim_en at offset from a rising clk edge and time the search
  // A negative offset lands before the edge.
  int wakes = 0;
  int phases = 0;
  int worst_cycles = 0;

  task automatic wake_at(input realtime offset, input bit from_reset);
    int cycles;

    trim_en = 1'b0;
    if (from_reset) begin
      #1ns rst_n = 1'b0;
      #2ns rst_n = 1'b1;
    end else begin
      wait (!trim_mode);
    end

    // Let the search clock stop in idle
    repeat (4) @(posedge clk);
    gated_edges = 0;
    repeat (IdleCycles) @(posedge clk);
    if (gated_edges != 0)
      fail($sformatf("search clock ran %0d cycles in idle", gated_edges));

    best = $unsigned($random(seed)) % 64;
    if (offset < 0) begin
      #(Period + offset);
    end else begin
      @(posedge clk);
      #(offset);
    end
    trim_en   = 1'b1;
    done_rose = 1'b0;

    cycles = 0;
    while (!done_rose && cycles <= CycleLimit + 40) begin
      @(posedge clk or posedge done);
      if (clk && !done_rose) cycles++;
    end

    // Let every output of the falling edge settle before checking
    #1ns;

    wakes++;
    if (cycles > worst_cycles) worst_cycles = cycles;
    if (!done_rose)
      fail($sformatf("offset %0.3f ns: done never rose", offset / 1ns));
    else if (cycles > CycleLimit)
      fail($sformatf("offset %0.3f ns: %0d cycles to done", offset / 1ns, cycles));
    else if (code !== 6'(best))
      fail($sformatf("offset %0.3f ns: code %0d, best %0d", offset / 1ns, code, best));
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 12);

    #0.1ns rst_n = 1'b0;
    repeat (2) @(posedge clk);

    // Sweep one period in 0.25 ns steps
    $display("sweeping trim_en over one clk period");
    for (int step = 0; step < 40; step++) begin
      wake_at(step * 0.25ns, 1'b1);
      wake_at(step * 0.25ns, 1'b0);
      phases++;
    end

    // Sweep 20 ps either side of the rising edge in 1 ps steps
    $display("sweeping trim_en within 20 ps of the rising clk edge");
    for (int step = -20; step <= 20; step++) begin
      wake_at(step * 1ps, 1'b1);
      wake_at(step * 1ps, 1'b0);
      phases++;
    end

    // Sweep 20 ps either side of the falling edge in 5 ps steps
    $display("sweeping trim_en within 20 ps of the falling clk edge");
    for (int step = -4; step <= 4; step++) begin
      wake_at(Period / 2 + step * 5ps, 1'b1);
      wake_at(Period / 2 + step * 5ps, 1'b0);
      phases++;
    end

    $display("tried %0d phases of trim_en against clk in %0d wakes from idle, worst %0d cycles from trim_en to done",
             phases, wakes, worst_cycles);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "tb_wake failed");
    $display("tb_wake passed");
    $finish;
  end

endmodule
