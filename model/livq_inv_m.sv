// livq inverter model

`timescale 1ns / 1fs

module livq_inv_m #(
  parameter int SALT = 1,
  parameter int NCLIP = 41
) (
  input  logic clk,
  input  real  dt,
  input  real  gain,
  input  real  tau,
  input  real  vn,                  // output voltage noise, V/sqrt(Hz)
  input  real  vgrid0,
  input  real  vgridstep,
  input  real  shape [0:NCLIP-1],
  input  logic noise_on,
  input  int   seed,
  input  real  vin,
  output real  v
);

  real vlag;
  real vnoise;

  initial begin
    vlag = 0.0;
    v = 0.0;
  end

  livq_noise_m #(.SALT(SALT)) source (
    .clk(clk), .enable(noise_on), .seed(seed), .density(vn * vn), .dt(dt), .x(vnoise)
  );

  function automatic int segment(input real u);
    if (u < 0.0) return 0;
    if (u >= NCLIP - 1) return NCLIP - 2;
    return $rtoi(u);
  endfunction

  function automatic real curve(input real x);
    real u;
    int  m;
    u = (x - vgrid0) / vgridstep;
    m = segment(u);
    return shape[m] + (u - m) * (shape[m+1] - shape[m]);
  endfunction

  always @(posedge clk) begin
    // curve, then the output lag
    vlag = (tau * vlag + dt * curve(vin)) / (tau + dt);
    v = -gain * vlag + vnoise;
  end

endmodule
