// livq output buffer model

`timescale 1ns / 1fs

module livq_buf_m #(
  parameter int SALT = 1
) (
  input  logic clk,
  input  real  dt,
  input  real  gain,
  input  real  vn,                  // output voltage noise, V/sqrt(Hz)
  input  logic noise_on,
  input  int   seed,
  input  real  vin,
  output real  v
);

  real vnoise;

  initial v = 0.0;

  livq_noise_m #(.SALT(SALT)) source (
    .clk(clk), .enable(noise_on), .seed(seed), .density(vn * vn), .dt(dt), .x(vnoise)
  );

  always @(posedge clk) v = gain * vin + vnoise;

endmodule
