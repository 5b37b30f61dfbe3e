// livq model testbench

`timescale 1ns / 1fs

module tb_livq;

  localparam real TWO_PI = 6.283185307179586;

  logic ph1, ph2, ph3, ph4;
  logic noise_on;
  int   seed;
  real  dt;
  real  vin;
  real  vout, v1a, v1b;

  typedef enum {IMPULSE, SINE, TWOTONE, NOISE} stimulus_e;
  typedef enum {OUT, BQA, BQB} probe_e;

  string     params, mode, outpath, probe;
  stimulus_e kind;
  probe_e    node;
  real   vtune, amp, f1, f2, tstop, tstart;
  int    decim;

  livq_m dut (
    .ph1(ph1), .ph2(ph2), .ph3(ph3), .ph4(ph4), .dt(dt), .noise_on(noise_on), .seed(seed),
    .vin(vin), .vout(vout), .v1a(v1a), .v1b(v1b)
  );

  // Phases are formed one product at a time, so both simulators round them alike.
  function automatic real stimulus(input int n);
    real t, phase1, phase2;
    t = n * dt;
    phase1 = TWO_PI * f1;
    phase1 = phase1 * t;
    phase2 = TWO_PI * f2;
    phase2 = phase2 * t;
    case (kind)
      IMPULSE: return (n == 0) ? amp : 0.0;
      SINE:    return amp * $sin(phase1);
      TWOTONE: return amp * ($sin(phase1) + $sin(phase2));
      default: return 0.0;
    endcase
  endfunction

  function automatic real probed();
    case (node)
      BQA:     return v1a;
      BQB:     return v1b;
      default: return vout;
    endcase
  endfunction

  initial begin
    int  fd, nsteps, nstart, count;
    real q;

    {ph1, ph2, ph3, ph4} = 4'b0000;
    vin = 0.0;

    // run settings
    if (!$value$plusargs("params=%s", params)) $fatal(1, "tb_livq: +params=FILE is required");
    if (!$value$plusargs("vtune=%f", vtune)) $fatal(1, "tb_livq: +vtune=V is required");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_livq: +mode=impulse|sine|twotone|noise is required");
    if (!$value$plusargs("tstop=%f", tstop)) $fatal(1, "tb_livq: +tstop=s is required");
    if (!$value$plusargs("out=%s", outpath)) $fatal(1, "tb_livq: +out=FILE is required");
    if (!$value$plusargs("tstart=%f", tstart)) tstart = 0.0;
    f1 = 0.0;
    f2 = 0.0;
    if (!$value$plusargs("decim=%d", decim)) decim = 1;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("dt=%f", dt)) dt = 100e-9;
    if (!$value$plusargs("probe=%s", probe)) probe = "out";
    if (mode == "impulse") kind = IMPULSE;
    else if (mode == "sine") kind = SINE;
    else if (mode == "twotone") kind = TWOTONE;
    else if (mode == "noise") kind = NOISE;
    else $fatal(1, "tb_livq: unknown mode %s", mode);
    if (probe == "out") node = OUT;
    else if (probe == "bqa") node = BQA;
    else if (probe == "bqb") node = BQB;
    else $fatal(1, "tb_livq: unknown probe %s", probe);
    if (kind != NOISE && !$value$plusargs("amp=%f", amp)) $fatal(1, "tb_livq: +amp=V is required");
    if ((kind == SINE || kind == TWOTONE) && !$value$plusargs("f1=%f", f1))
      $fatal(1, "tb_livq: +f1=Hz is required");
    if (kind == TWOTONE && !$value$plusargs("f2=%f", f2)) $fatal(1, "tb_livq: +f2=Hz is required");
    if (!(dt > 0.0) || decim < 1 || !(tstop > tstart) || tstart < 0.0)
      $fatal(1, "tb_livq: need dt > 0, decim >= 1 and 0 <= tstart < tstop");
    noise_on = (kind == NOISE);

    dut.load(params, vtune);

    nsteps = $rtoi(tstop / dt + 0.5);
    nstart = $rtoi(tstart / dt + 0.5);
    count = (nsteps - nstart + decim - 1) / decim;
    fd = $fopen(outpath, "w");
    if (fd == 0) $fatal(1, "tb_livq: cannot write %s", outpath);
    $fwrite(fd, "# livq model %s record: step %.12e s, %0d samples\n", mode, dt * decim, count);

    // Each step runs int1, the inverters, int2 and the buffer on four phases in that order, then records.
    q = dt * 1e9 / 5.0;
    for (int n = 0; n < nsteps; n++) begin
      vin = stimulus(n);
      #(q) ph1 = 1'b1;
      #(q) ph1 = 1'b0;
      ph2 = 1'b1;
      #(q) ph2 = 1'b0;
      ph3 = 1'b1;
      #(q) ph3 = 1'b0;
      ph4 = 1'b1;
      #(q) ph4 = 1'b0;
      if (n >= nstart && (n - nstart) % decim == 0) $fwrite(fd, "%.12e\n", probed());
    end

    $fwrite(fd, "# end\n");
    $fclose(fd);
    $finish;
  end

endmodule
