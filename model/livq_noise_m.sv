// livq seeded noise source

`timescale 1ns / 1fs

module livq_noise_m #(
  parameter int SALT = 1
) (
  input  logic clk,
  input  logic enable,
  input  int   seed,
  input  real  density,             // one-sided, per Hz
  input  real  dt,
  output real  x
);

  bit [31:0] state;
  bit        seeded;
  bit        spare_ready;
  real       spare;

  initial begin
    seeded = 1'b0;
    spare_ready = 1'b0;
    x = 0.0;
  end

  // xorshift32
  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return (real'(int'(state >> 8)) + 0.5) / 16777216.0;
  endfunction

  // Box-Muller, the second value kept for the next draw
  function automatic real gauss();
    real r, a;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    r = $sqrt(-2.0 * $ln(uniform()));
    a = 6.283185307179586 * uniform();
    spare = r * $sin(a);
    spare_ready = 1'b1;
    return r * $cos(a);
  endfunction

  function automatic void reseed();
    state = 32'(seed) * 32'h9E3779B9 ^ 32'(SALT) * 32'h85EBCA6B;
    if (state == 0) state = 32'h2545F491;
    repeat (4) void'(uniform());
    spare_ready = 1'b0;
    seeded = 1'b1;
  endfunction

  // Draw the next step's sample: the nonblocking update lands after every block of this edge has read x.
  always @(posedge clk) begin
    if (!enable) begin
      x <= 0.0;
    end else begin
      if (!seeded) reseed();
      x <= $sqrt(density / (2.0 * dt)) * gauss();
    end
  end

endmodule
