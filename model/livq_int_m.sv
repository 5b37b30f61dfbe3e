// livq integrator model

`timescale 1ns / 1fs

module livq_int_m #(
  parameter int SALT = 1,
  parameter int NCLIP = 41
) (
  input  logic clk,
  input  real  dt,
  input  real  c,
  input  real  g,
  input  real  gout,
  input  real  tau,
  input  real  tauinj,
  input  real  sn,                  // output current noise, one-sided A^2/Hz
  input  real  vgrid0,
  input  real  vgridstep,
  input  real  shape_in [0:NCLIP-1],
  input  real  shape_out [0:NCLIP-1],
  input  logic noise_on,
  input  int   seed,
  input  real  vin,
  input  real  qinj,                // charge into x over the last step
  output real  v
);

  real ig;
  real iq;
  real inoise;
  real loss;
  real excess;

  initial begin
    ig = 0.0;
    iq = 0.0;
    v = 0.0;
  end

  livq_noise_m #(.SALT(SALT)) source (
    .clk(clk), .enable(noise_on), .seed(seed), .density(sn), .dt(dt), .x(inoise)
  );

  // clipping curves
  function automatic int segment(input real u);
    if (u < 0.0) return 0;
    if (u >= NCLIP - 1) return NCLIP - 2;
    return $rtoi(u);
  endfunction

  function automatic real curve_in(input real x);
    real u;
    int  m;
    u = (x - vgrid0) / vgridstep;
    m = segment(u);
    return shape_in[m] + (u - m) * (shape_in[m+1] - shape_in[m]);
  endfunction

  function automatic real curve_out(input real x);
    real u;
    int  m;
    u = (x - vgrid0) / vgridstep;
    m = segment(u);
    return shape_out[m] + (u - m) * (shape_out[m+1] - shape_out[m]);
  endfunction

  always @(posedge clk) begin
    // G path: curve, then the cascode lag
    ig = (tau * ig + dt * g * curve_in(vin)) / (tau + dt);

    // Cq and Cin current through the cascode
    iq = (tauinj * iq + qinj) / (tauinj + dt);

    // C dv/dt = -ig + iq + inoise - gout*curve_out(v), the loss by the trapezoidal rule
    loss = gout * dt / (2.0 * c);
    excess = curve_out(v) - v;
    v = ((1.0 - loss) * v + dt / c * (-ig + iq + inoise - gout * excess)) / (1.0 + loss);
  end

endmodule
