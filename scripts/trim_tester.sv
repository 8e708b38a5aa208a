// Tester around the search logic and the macro model

`timescale 1ns / 1ps

module trim_tester;

  localparam realtime Period = 10ns;
  localparam int Stdin = 32'h8000_0000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim_en = 1'b0;
  logic       code_frc = 1'b0;
  logic [5:0] code_in = '0;
  logic       test_mode = 1'b0;
  logic       cmp;
  logic [5:0] code;
  logic       trim_mode, en_trim, en_rep, prech, strobe, half_off, done;

  cptrim_ctrl ctrl (.*);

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

  // Give the part a mismatch at mid-code, in % of the 20 uA nominal, with unit bits of 0.5 %
  task automatic set_mismatch(input real mismatch_pct);
    for (int k = 0; k < 6; k++) model.i_bit[k] = 0.1e-6 * (1 << k);
    model.i_half = 0.05e-6;
    model.i_dn = 20e-6;
    model.i_base = 20e-6 * (1.0 + mismatch_pct / 100) - 3.2e-6 - model.i_half;
  endtask

  // Answer the tester's commands, one line each, applied 3 ns after a rising edge
  initial begin
    string line, command, pin;
    real number;
    int count;

    @(posedge clk);
    #3ns;
    while (!$feof(Stdin)) begin
      if ($fgets(line, Stdin) == 0) continue;
      count = $sscanf(line, "%s %s %f", command, pin, number);
      if (count < 1) continue;
      if (command == "mismatch") begin
        void'($sscanf(line, "%s %f", command, number));
        set_mismatch(number);
        $display("ok");
      end else if (command == "set") begin
        if (pin == "rst_n")         rst_n = number != 0;
        else if (pin == "trim_en")  trim_en = number != 0;
        else if (pin == "code_frc") code_frc = number != 0;
        else if (pin == "code_in")  code_in = 6'($rtoi(number));
        else if (pin == "test")     test_mode = number != 0;
        #1ps;
        if (pin == "rst_n" || pin == "trim_en" || pin == "code_frc" || pin == "code_in" || pin == "test")
          $display("ok");
        else
          $display("error unknown pin %s", pin);
      end else if (command == "cycles") begin
        void'($sscanf(line, "%s %d", command, count));
        repeat (count) @(posedge clk);
        #3ns;
        $display("ok");
      end else if (command == "read") begin
        if (pin == "code")      $display("code %0d", code);
        else if (pin == "done") $display("done %0d", done);
        else                    $display("error unknown output %s", pin);
      end else if (command == "measure") begin
        // pin current with tm_up and tm_dn held and cpout at 0.9 V
        if (test_mode) $display("current %.6e", model.residual(code));
        else           $display("error test mode is off");
      end else if (command == "quit") begin
        $finish;
      end else begin
        $display("error unknown command %s", command);
      end
      $fflush();
    end
    $finish;
  end

endmodule
