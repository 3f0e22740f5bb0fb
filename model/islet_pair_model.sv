// islet input pair model

`timescale 1ns / 1ps

module islet_pair_model (
    input  real  inp,
    input  real  inn,
    input  real  vref,
    input  real  fb,
    input  logic cal,
    input  logic pre,
    input  real  vos_v,
    input  real  noise_v,
    input  real  trim_a,
    input  real  tail,
    input  real  tail_ua,
    input  real  slope_n,
    input  real  temp_c,
    input  real  load_kohm,
    output real  gm1,
    output real  vd
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;

  real thermal_v;
  real gate_p;
  real gate_n;
  real error_v;

  assign thermal_v = BOLTZMANN * (temp_c + 273.15) / CHARGE;

  // Switch the gates: in calibration both sit at vref, and the preset closes out onto gn
  assign gate_p = cal ? vref : inp;
  assign gate_n = cal ? (pre ? fb : vref) : inn;

  // Add the untrimmed offset, and the decision noise in calibration only
  assign error_v = gate_p - gate_n + vos_v + (cal ? noise_v : 0.0);

  // Weak inversion: gm1 = Itail/(2 n UT), and the pair's current saturates as tanh
  assign gm1 = tail * tail_ua * 1e-6 / (2.0 * slope_n * thermal_v);
  assign vd = load_kohm * 1e3 * (tail * tail_ua * 1e-6 * $tanh(error_v / (2.0 * slope_n * thermal_v))
                                 - trim_a);

endmodule
