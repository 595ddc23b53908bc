// Enable and band select decode for the VCO core switches.
module vco_ctrl (
    input  logic en,
    input  logic band,
    output logic run,
    output logic run_n,
    output logic lb_on,
    output logic lb_off,
    output logic hb_on,
    output logic hb_off
);

  assign run    = en;
  assign run_n  = ~en;
  assign lb_on  = en & ~band;
  assign lb_off = ~lb_on;
  assign hb_on  = en & band;
  assign hb_off = ~hb_on;

endmodule
