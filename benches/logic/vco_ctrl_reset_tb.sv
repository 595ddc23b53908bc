// Reset test of the decode, whose outputs must be defined once both inputs are.
module vco_ctrl_reset_tb;

  logic en, band;
  logic run, run_n, lb_on, lb_off, hb_on, hb_off;
  int unknown_outputs = 0;

  vco_ctrl dut (.*);

  // Icarus 13 gives $isunknown of a bit select with a computed index as 1, so every
  // output is passed to its own call.
  task automatic check_output(string name, logic value, string step);
    if ($isunknown(value)) begin
      unknown_outputs++;
      $display("unknown: %s is %b after %s (en %b band %b)", name, value, step, en, band);
    end
  endtask

  task automatic check(string step);
    check_output("run", run, step);
    check_output("run_n", run_n, step);
    check_output("lb_on", lb_on, step);
    check_output("lb_off", lb_off, step);
    check_output("hb_on", hb_on, step);
    check_output("hb_off", hb_off, step);
  endtask

  // FROM X TO EVERY MODE
  // Both inputs start unknown. One is defined, then the other, then the inputs walk
  // through every combination with a check after each step.
  initial begin
    for (int target = 0; target < 4; target++) begin
      for (int en_first = 0; en_first < 2; en_first++) begin
        en = 1'bx;
        band = 1'bx;
        #1;
        if (en_first) en = target[1];
        else band = target[0];
        #1;
        if (en_first) band = target[0];
        else en = target[1];
        #1 check(en_first ? "en, then band" : "band, then en");
        for (int step = 1; step < 4; step++) begin
          {en, band} = 2'((target + step) % 4);
          #1 check("a mode change");
        end
      end
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
