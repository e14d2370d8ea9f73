// Real-number model of the SITAR track-and-hold, for system simulation
// without an analog simulator. The differential input passes a pole and the
// static curve u = g (x + c3 x^3). In track the held value h follows
// dh/dt = (u - h) / tau with tau = tau0 (1 + kd (u - h)^2), so a large step
// is acquired more slowly than a small one, and in hold it keeps its value
// plus the feedthrough f_t of u. The samplers switch t_a after the clock
// crosses at the pins. The pole and tau0 together give the measured track
// bandwidth. After bias enable the gain rises as 1 - exp(-t / tau_w). The
// defaults are the typical corner's parameters as the model bench fitted them
// (scripts/model_bench.py) on the extracted core.
`timescale 1ps / 1fs

module sitar_model #(
    parameter real GAIN       = 0.836,   // g
    parameter real C3         = -0.115,  // 1/V^2
    parameter real BW_GHZ     = 30.08,   // track bandwidth, from the pins
    parameter real KD         = 6.18,    // 1/V^2
    parameter real APERTURE_PS = 4.96,   // t_a
    parameter real FT         = 0.00404, // hold feedthrough over track gain, -47.9 dB
    parameter real TAU_W_NS   = 2.744,
    parameter real OUT_CM     = 2.1,     // output common mode, V
    parameter real STEP_PS    = 0.25
) (
    input  real  inp,
    input  real  inn,
    input  real  ckp,
    input  real  ckn,
    input  logic en_bias,
    input  logic en_clk,
    output real  outp,
    output real  outn
);

  localparam real PI = 3.14159265358979;

  // The pole at the pins and the hold node's tau0 are equal, and together
  // give the fitted track bandwidth: each sits at BW / sqrt(sqrt(2) - 1).
  localparam real TAU0_PS = 0.643594 / (2.0 * PI * BW_GHZ * 1.0e-3);

  real    filtered = 0.0;
  real    u = 0.0;
  real    u_at_hold = 0.0;
  real    h = 0.0;
  real    h_at_hold = 0.0;
  real    weight = 0.0;
  real    tau;
  real    bias_time = 0.0;
  logic   holding = 1'b0;
  logic   clock_track = 1'b1;
  logic   clock_last = 1'b1;
  real    clock_change = -1.0e9;

  always @(posedge en_bias) bias_time = $realtime;

  always #(STEP_PS) begin
    filtered = filtered + (inp - inn - filtered) * (1.0 - $exp(-STEP_PS / TAU0_PS));

    if (en_bias) weight = 1.0 - $exp(-($realtime - bias_time) / (TAU_W_NS * 1.0e3));
    else weight = 0.0;
    u = weight * GAIN * (filtered + C3 * filtered ** 3);

    // With the clock buffer off both switch bases are parked and the
    // samplers follow, so the macro tracks whenever the bias is on.
    clock_track = !en_clk || ckp > ckn;
    if (clock_track != clock_last) begin
      clock_change = $realtime;
      clock_last = clock_track;
    end

    if (!en_bias) begin
      h = 0.0;
      holding = 1'b0;
    end else if (clock_track == ($realtime - clock_change >= APERTURE_PS)) begin
      // the clock as the samplers see it, t_a late
      tau = TAU0_PS * (1.0 + KD * (u - h) ** 2);
      if (tau < 0.1 * TAU0_PS) tau = 0.1 * TAU0_PS;
      h = h + (u - h) * (1.0 - $exp(-STEP_PS / tau));
      holding = 1'b0;
    end else begin
      if (!holding) begin
        h_at_hold = h;
        u_at_hold = u;
        holding = 1'b1;
      end
      h = h_at_hold + FT * (u - u_at_hold);
    end

    outp = OUT_CM + 0.5 * h;
    outn = OUT_CM - 0.5 * h;
  end

endmodule
