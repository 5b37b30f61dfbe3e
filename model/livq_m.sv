// livq filter model

`timescale 1ns / 1fs

module livq_m #(
  parameter int NV = 9,
  parameter int NCLIP = 41
) (
  input  logic ph1,
  input  logic ph2,
  input  logic ph3,
  input  logic ph4,
  input  real  dt,
  input  logic noise_on,
  input  int   seed,
  input  real  vin,
  output real  vout,
  output real  v1a,
  output real  v1b
);

  localparam real KBOLTZMANN = 1.380649e-23;
  localparam int  MID = (NCLIP - 1) / 2;
  localparam int  MAXNAMES = 64;
  localparam int  MAXVALUES = 4096;

  // parameter file contents
  string pname [0:MAXNAMES-1];
  int    pbase [0:MAXNAMES-1];
  int    psize [0:MAXNAMES-1];
  int    nnames;
  int    nvalues;
  real   pvalue [0:MAXVALUES-1];
  bit    pseen [0:MAXVALUES-1];

  // vtune interpolation
  int  klo;
  real wt;

  // values at the run's vtune
  real vgrid0, vgridstep;
  real c1_a, c2_a, cq_a, cin_a, c1_b, c2_b, cq_b, cin_b;
  real g_i1, gout_i1, tau_i1, tauinj_i1, sn_i1;
  real g_i2a, gout_i2a, tau_i2a, tauinj_i2a, sn_i2a;
  real g_i2b, gout_i2b, tau_i2b, tauinj_i2b, sn_i2b;
  real ainv, tauinv, vninv;
  real abuf, vnbuf;
  real shape_in_i1 [0:NCLIP-1], shape_out_i1 [0:NCLIP-1];
  real shape_in_i2a [0:NCLIP-1], shape_out_i2a [0:NCLIP-1];
  real shape_in_i2b [0:NCLIP-1], shape_out_i2b [0:NCLIP-1];
  real shape_inv [0:NCLIP-1];

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  task automatic add(input string name, input int size);
    if (nnames == MAXNAMES || nvalues + size > MAXVALUES) $fatal(1, "livq_m: parameter table too small");
    pname[nnames] = name;
    pbase[nnames] = nvalues;
    psize[nnames] = size;
    nnames++;
    nvalues += size;
  endtask

  function automatic int find(input string name);
    for (int i = 0; i < nnames; i++) if (pname[i] == name) return i;
    return -1;
  endfunction

  function automatic real p(input string name, input int index);
    int i;
    i = find(name);
    if (i < 0 || index < 0 || index >= psize[i]) $fatal(1, "livq_m: no parameter %s %0d", name, index);
    return pvalue[pbase[i] + index];
  endfunction

  // scalar table at the run's vtune
  function automatic real at_vtune(input string name);
    return (1.0 - wt) * p(name, klo) + wt * p(name, klo + 1);
  endfunction

  // DC curve k over its own slope at the origin
  function automatic real shape_k(input string name, input int k, input int m);
    real slope;
    slope = (p(name, k * NCLIP + MID + 1) - p(name, k * NCLIP + MID - 1))
            / (p("clipv", MID + 1) - p("clipv", MID - 1));
    if (!(slope > 0.0 || slope < 0.0)) $fatal(1, "livq_m: %s at vtune point %0d has no slope at the origin", name, k);
    return (p(name, k * NCLIP + m) - p(name, k * NCLIP + MID)) / slope;
  endfunction

  function automatic real shape_at_vtune(input string name, input int m);
    return (1.0 - wt) * shape_k(name, klo, m) + wt * shape_k(name, klo + 1, m);
  endfunction

  function automatic real positive(input string name);
    real x;
    x = at_vtune(name);
    if (!(x > 0.0)) $fatal(1, "livq_m: %s must be positive at this vtune, got %g", name, x);
    return x;
  endfunction

  function automatic real not_negative(input string name);
    real x;
    x = at_vtune(name);
    if (!(x >= 0.0)) $fatal(1, "livq_m: %s must not be negative at this vtune, got %g", name, x);
    return x;
  endfunction

  task automatic register_names();
    string integrators [0:2];
    integrators[0] = "i1";
    integrators[1] = "i2a";
    integrators[2] = "i2b";
    add("temp_k", 1);
    add("vt", NV);
    foreach (integrators[j]) begin
      add({integrators[j], "_g"}, NV);
      add({integrators[j], "_gout"}, NV);
      add({integrators[j], "_tau"}, NV);
      add({integrators[j], "_tauinj"}, NV);
      add({integrators[j], "_xi"}, NV);
      add({integrators[j], "_cinj"}, NV);
      add({integrators[j], "_cin"}, NV);
      add({integrators[j], "_cout"}, NV);
      add({integrators[j], "_clip"}, NV * NCLIP);
      add({integrators[j], "_oclip"}, NV * NCLIP);
    end
    add("clipv", NCLIP);
    add("cmos", NV);
    add("inv_gain", NV);
    add("inv_tau", NV);
    add("inv_vn", NV);
    add("inv_cin", NV);
    add("inv_clip", NV * NCLIP);
    add("buf_gain", 1);
    add("buf_vn", 1);
    add("buf_level", 1);
    add("buf_cin", 1);
    add("c1_a", 1);
    add("c2_a", 1);
    add("cq_a", 1);
    add("cin_a", 1);
    add("c1_b", 1);
    add("c2_b", 1);
    add("cq_b", 1);
    add("cin_b", 1);
  endtask

  task automatic read_file(input string path);
    int    fd, r, line, i, index;
    string name;
    real   value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "livq_m: cannot open parameter file %s", path);
    line = 0;
    forever begin
      r = $fscanf(fd, "%s %d %f\n", name, index, value);
      if (r <= 0 && $feof(fd)) break;
      line++;
      if (r != 3) $fatal(1, "livq_m: %s line %0d is not 'name index value'", path, line);
      i = find(name);
      if (i < 0) $fatal(1, "livq_m: %s line %0d: unknown parameter %s", path, line, name);
      if (index < 0 || index >= psize[i])
        $fatal(1, "livq_m: %s line %0d: index %0d of %s outside 0..%0d", path, line, index, name, psize[i] - 1);
      if (pseen[pbase[i] + index]) $fatal(1, "livq_m: %s line %0d: %s %0d given twice", path, line, name, index);
      pvalue[pbase[i] + index] = value;
      pseen[pbase[i] + index] = 1'b1;
    end
    $fclose(fd);

    // every value present
    for (int j = 0; j < nnames; j++)
      for (int k = 0; k < psize[j]; k++)
        if (!pseen[pbase[j] + k]) $fatal(1, "livq_m: %s has no value for %s %0d", path, pname[j], k);
  endtask

  task automatic set_vtune(input real vtune);
    for (int k = 1; k < NV; k++)
      if (!(p("vt", k) > p("vt", k - 1))) $fatal(1, "livq_m: the vt grid must rise");
    if (!(vtune >= p("vt", 0) && vtune <= p("vt", NV - 1)))
      $fatal(1, "livq_m: vtune %g outside the grid %g to %g", vtune, p("vt", 0), p("vt", NV - 1));
    klo = 0;
    while (klo < NV - 2 && vtune > p("vt", klo + 1)) klo++;
    wt = (vtune - p("vt", klo)) / (p("vt", klo + 1) - p("vt", klo));
  endtask

  task automatic set_grid();
    vgrid0 = p("clipv", 0);
    vgridstep = p("clipv", 1) - p("clipv", 0);
    if (!(vgridstep > 0.0)) $fatal(1, "livq_m: the clipv grid must rise");
    for (int m = 0; m < NCLIP; m++)
      if (magnitude(p("clipv", m) - (vgrid0 + m * vgridstep)) > 1e-6 * vgridstep)
        $fatal(1, "livq_m: the clipv grid must be uniform (point %0d)", m);
    if (magnitude(p("clipv", MID)) > 1e-6 * vgridstep) $fatal(1, "livq_m: clipv %0d must be 0 V", MID);
  endtask

  // Warn only: the jig's x-node load sets the measured tauinj, and the filter's own Cq + Cin may differ.
  task automatic check_jig(input string name, input real c);
    real cj;
    cj = at_vtune(name);
    if (magnitude(cj - c) > 0.1 * c)
      $display("livq_m: note: %s %g F against the filter's Cq + Cin %g F", name, cj, c);
  endtask

  task automatic load(input string path, input real vtune);
    real kt;
    nnames = 0;
    nvalues = 0;
    register_names();
    read_file(path);
    set_vtune(vtune);
    set_grid();

    c1_a = p("c1_a", 0);
    c2_a = p("c2_a", 0);
    cq_a = p("cq_a", 0);
    cin_a = p("cin_a", 0);
    c1_b = p("c1_b", 0);
    c2_b = p("c2_b", 0);
    cq_b = p("cq_b", 0);
    cin_b = p("cin_b", 0);
    if (!(c1_a > 0.0 && c2_a > 0.0 && c1_b > 0.0 && c2_b > 0.0 && cq_a >= 0.0 && cq_b >= 0.0))
      $fatal(1, "livq_m: node capacitances must be positive");
    kt = KBOLTZMANN * p("temp_k", 0);

    g_i1 = positive("i1_g");
    gout_i1 = not_negative("i1_gout");
    tau_i1 = not_negative("i1_tau");
    tauinj_i1 = not_negative("i1_tauinj");
    sn_i1 = 4.0 * kt * not_negative("i1_xi") * g_i1;

    g_i2a = positive("i2a_g");
    gout_i2a = not_negative("i2a_gout");
    tau_i2a = not_negative("i2a_tau");
    tauinj_i2a = not_negative("i2a_tauinj");
    sn_i2a = 4.0 * kt * not_negative("i2a_xi") * g_i2a;
    check_jig("i2a_cinj", cq_a + cin_a);

    g_i2b = positive("i2b_g");
    gout_i2b = not_negative("i2b_gout");
    tau_i2b = not_negative("i2b_tau");
    tauinj_i2b = not_negative("i2b_tauinj");
    sn_i2b = 4.0 * kt * not_negative("i2b_xi") * g_i2b;
    check_jig("i2b_cinj", cq_b + cin_b);

    ainv = positive("inv_gain");
    tauinv = not_negative("inv_tau");
    vninv = not_negative("inv_vn");
    abuf = p("buf_gain", 0);
    vnbuf = p("buf_vn", 0);

    for (int m = 0; m < NCLIP; m++) begin
      shape_in_i1[m] = shape_at_vtune("i1_clip", m);
      shape_out_i1[m] = shape_at_vtune("i1_oclip", m);
      shape_in_i2a[m] = shape_at_vtune("i2a_clip", m);
      shape_out_i2a[m] = shape_at_vtune("i2a_oclip", m);
      shape_in_i2b[m] = shape_at_vtune("i2b_clip", m);
      shape_out_i2b[m] = shape_at_vtune("i2b_oclip", m);
      shape_inv[m] = shape_at_vtune("inv_clip", m);
    end
  endtask

  // biquad A: the filter input into v1a
  livq_bq_m #(.SALT(10), .NCLIP(NCLIP)) bqa (
    .ph1(ph1), .ph2(ph2), .ph3(ph3), .dt(dt), .noise_on(noise_on), .seed(seed),
    .vgrid0(vgrid0), .vgridstep(vgridstep),
    .c1(c1_a), .c2(c2_a), .cq(cq_a), .cin(cin_a),
    .g1(g_i1), .gout1(gout_i1), .tau1(tau_i1), .tauinj1(tauinj_i1), .sn1(sn_i1),
    .shape_in1(shape_in_i1), .shape_out1(shape_out_i1),
    .g2(g_i2a), .gout2(gout_i2a), .tau2(tau_i2a), .tauinj2(tauinj_i2a), .sn2(sn_i2a),
    .shape_in2(shape_in_i2a), .shape_out2(shape_out_i2a),
    .ainv(ainv), .tauinv(tauinv), .vninv(vninv), .shape_inv(shape_inv),
    .vin(vin), .v1(v1a)
  );

  // biquad B: v1a into v1b
  livq_bq_m #(.SALT(20), .NCLIP(NCLIP)) bqb (
    .ph1(ph1), .ph2(ph2), .ph3(ph3), .dt(dt), .noise_on(noise_on), .seed(seed),
    .vgrid0(vgrid0), .vgridstep(vgridstep),
    .c1(c1_b), .c2(c2_b), .cq(cq_b), .cin(cin_b),
    .g1(g_i1), .gout1(gout_i1), .tau1(tau_i1), .tauinj1(tauinj_i1), .sn1(sn_i1),
    .shape_in1(shape_in_i1), .shape_out1(shape_out_i1),
    .g2(g_i2b), .gout2(gout_i2b), .tau2(tau_i2b), .tauinj2(tauinj_i2b), .sn2(sn_i2b),
    .shape_in2(shape_in_i2b), .shape_out2(shape_out_i2b),
    .ainv(ainv), .tauinv(tauinv), .vninv(vninv), .shape_inv(shape_inv),
    .vin(v1a), .v1(v1b)
  );

  // output follower
  livq_buf_m #(.SALT(30)) buffer (
    .clk(ph4), .dt(dt), .gain(abuf), .vn(vnbuf), .noise_on(noise_on), .seed(seed), .vin(v1b), .v(vout)
  );

endmodule
