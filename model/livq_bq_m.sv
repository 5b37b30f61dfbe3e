// livq biquad model

`timescale 1ns / 1fs

module livq_bq_m #(
  parameter int SALT = 1,
  parameter int NCLIP = 41
) (
  input  logic ph1,                 // int1
  input  logic ph2,                 // inverter, coupling charge
  input  logic ph3,                 // int2
  input  real  dt,
  input  logic noise_on,
  input  int   seed,
  input  real  vgrid0,
  input  real  vgridstep,

  // capacitors, node totals
  input  real  c1,
  input  real  c2,
  input  real  cq,
  input  real  cin,

  // int1
  input  real  g1,
  input  real  gout1,
  input  real  tau1,
  input  real  tauinj1,
  input  real  sn1,
  input  real  shape_in1 [0:NCLIP-1],
  input  real  shape_out1 [0:NCLIP-1],

  // int2
  input  real  g2,
  input  real  gout2,
  input  real  tau2,
  input  real  tauinj2,
  input  real  sn2,
  input  real  shape_in2 [0:NCLIP-1],
  input  real  shape_out2 [0:NCLIP-1],

  // inverter
  input  real  ainv,
  input  real  tauinv,
  input  real  vninv,
  input  real  shape_inv [0:NCLIP-1],

  input  real  vin,
  output real  v1
);

  real v2;
  real vi;
  real qinj;
  real charge;
  real charge_last;
  real charge_before;
  real v1_last;
  real vin_last;

  initial begin
    qinj = 0.0;
    charge_last = 0.0;
    charge_before = 0.0;
    v1_last = 0.0;
    vin_last = 0.0;
  end

  // int1: v2 into v1, C1 on v1
  livq_int_m #(.SALT(SALT), .NCLIP(NCLIP)) int1 (
    .clk(ph1), .dt(dt), .c(c1), .g(g1), .gout(gout1), .tau(tau1), .tauinj(tauinj1), .sn(sn1),
    .vgrid0(vgrid0), .vgridstep(vgridstep), .shape_in(shape_in1), .shape_out(shape_out1),
    .noise_on(noise_on), .seed(seed), .vin(v2), .qinj(0.0), .v(v1)
  );

  // inverter: v1 into vi
  livq_inv_m #(.SALT(SALT + 1), .NCLIP(NCLIP)) inv (
    .clk(ph2), .dt(dt), .gain(ainv), .tau(tauinv), .vn(vninv),
    .vgrid0(vgrid0), .vgridstep(vgridstep), .shape(shape_inv),
    .noise_on(noise_on), .seed(seed), .vin(v1), .v(vi)
  );

  // Cq from v1 and Cin from the input, charge into x2 over the step. A quadratic through the last three
  // steps moves it half a step on, to int2's own interval: unmoved, it would lag and raise f0 by w*dt/(4Q).
  always @(posedge ph2) begin
    charge = cq * (v1 - v1_last) + cin * (vin - vin_last);
    qinj = (15.0 * charge - 10.0 * charge_last + 3.0 * charge_before) / 8.0;
    charge_before = charge_last;
    charge_last = charge;
    v1_last = v1;
    vin_last = vin;
  end

  // int2: vi into v2, C2 on v2, the coupling charge at x2
  livq_int_m #(.SALT(SALT + 2), .NCLIP(NCLIP)) int2 (
    .clk(ph3), .dt(dt), .c(c2), .g(g2), .gout(gout2), .tau(tau2), .tauinj(tauinj2), .sn(sn2),
    .vgrid0(vgrid0), .vgridstep(vgridstep), .shape_in(shape_in2), .shape_out(shape_out2),
    .noise_on(noise_on), .seed(seed), .vin(vi), .qinj(qinj), .v(v2)
  );

endmodule
