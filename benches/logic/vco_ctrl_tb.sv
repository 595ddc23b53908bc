// Self-checking testbench of the enable and band decode against its mode table.
module vco_ctrl_tb;

  logic en, band;
  logic run, run_n, lb_on, lb_off, hb_on, hb_off;
  int failures = 0;

  vco_ctrl dut (.*);

  // MODE TABLE
  // Rows by {en, band}. Columns: run, run_n, lb_on, lb_off, hb_on, hb_off.
  logic [5:0] modes [4] = '{
    6'b01_01_01,  // off
    6'b01_01_01,  // off, band high
    6'b10_10_01,  // low band
    6'b10_01_10   // high band
  };

  task automatic compare(string name, logic value, logic expected);
    if (value !== expected) begin
      failures++;
      $display("mismatch: en %b band %b, %s is %b, expected %b", en, band, name, value, expected);
    end
  endtask

  task automatic check();
    logic [5:0] expected;
    expected = modes[{en, band}];
    compare("run", run, expected[5]);
    compare("run_n", run_n, expected[4]);
    compare("lb_on", lb_on, expected[3]);
    compare("lb_off", lb_off, expected[2]);
    compare("hb_on", hb_on, expected[1]);
    compare("hb_off", hb_off, expected[0]);
  endtask

  // EVERY MODE CHANGE
  // Each combination is checked after a step from every combination, itself included.
  initial begin
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        {en, band} = 2'(from);
        #1 check();
        {en, band} = 2'(to);
        #1 check();
      end
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
