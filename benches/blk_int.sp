* livq blk_int: integrator parameters

* supply, tuning, shared bias and replica amplifier
Vdd vdd 0 {vdd}
Vtune vtune 0 0.3
Iref vdd iref 5u
XBIAS vtune iref vdd 0 vds vg0 vbp vbpc vba vbs vbl xr gr vnw livq_bias
XBAMP vds xr gr vdd 0 vba vnw livq_ampv

* Every hold sits on vg0 through a 0.16 uHz low-pass, so the bias cell's noise on vg0 never reaches an
* integrator's input, output or current input, as it does not in the biquads.
Rh vg0 vgf 1meg noisy=0
Ch vgf 0 1
Eh vh 0 vgf 0 1

* Offsets shift every jig's input (vio) or output (voo) at once, which is exact at DC, where no jig loads
* another. Under signoff's HSPICE mode every DC point needs gmin stepping (the bias cell's res_high_po),
* so one sweep serves all three jigs.
Vio vio vh dc 0
Voo voo vh dc 0

* temperature for 4kT
Btemp tk 0 V = temper + 273.15

* Each jig's output current is read across its own noiseless 1 Ohm Rs, so .noise sees no sensor noise.
* jig i1: int1 of a biquad, x loaded by its wire
Vi_i1 in_i1 vio dc 0 ac 0
Rs_i1 out_i1 so_i1 1 noisy=0
Vo_i1 so_i1 voo dc 0 ac 0
XI_i1 in_i1 x_i1 out_i1 g_i1 vdd 0 vbp vbpc vbl livq_int
XA_i1 xr x_i1 g_i1 vdd 0 vba vnw livq_amp
CWX_i1 x_i1 0 216f
CWG_i1 g_i1 0 148f
CKG_i1 x_i1 g_i1 45.9f

* jig i2a: int2 of biquad A, Cq and Cin from their own hold vq
Vi_i2a in_i2a vio dc 0 ac 0
Rs_i2a out_i2a so_i2a 1 noisy=0
Vo_i2a so_i2a voo dc 0 ac 0
Vq_i2a vq_i2a vh dc 0 ac 0
XI_i2a in_i2a x_i2a out_i2a g_i2a vdd 0 vbp vbpc vbl livq_int
XA_i2a xr x_i2a g_i2a vdd 0 vba vnw livq_amp
XCQ_i2a vq_i2a x_i2a sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6
XCQT_i2a vq_i2a x_i2a sky130_fd_pr__cap_mim_m3_1 W=10 L=8.10
XCQMA_i2a x_i2a vq_i2a x_i2a 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMB_i2a x_i2a vq_i2a x_i2a 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMC_i2a x_i2a vq_i2a x_i2a 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMD_i2a x_i2a vq_i2a x_i2a 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCI_i2a vq_i2a x_i2a sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=5
XCIT_i2a vq_i2a x_i2a sky130_fd_pr__cap_mim_m3_1 W=10 L=6.20
CWX_i2a x_i2a 0 280f
CWG_i2a g_i2a 0 148f
CKG_i2a x_i2a g_i2a 46f

* jig i2b: int2 of biquad B
Vi_i2b in_i2b vio dc 0 ac 0
Rs_i2b out_i2b so_i2b 1 noisy=0
Vo_i2b so_i2b voo dc 0 ac 0
Vq_i2b vq_i2b vh dc 0 ac 0
XI_i2b in_i2b x_i2b out_i2b g_i2b vdd 0 vbp vbpc vbl livq_int
XA_i2b xr x_i2b g_i2b vdd 0 vba vnw livq_amp
XCQ_i2b vq_i2b x_i2b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6
XCQT_i2b vq_i2b x_i2b sky130_fd_pr__cap_mim_m3_1 W=10 L=5.39
XCQMA_i2b x_i2b vq_i2b x_i2b 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMB_i2b x_i2b vq_i2b x_i2b 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMC_i2b x_i2b vq_i2b x_i2b 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMD_i2b x_i2b vq_i2b x_i2b 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCI_i2b vq_i2b x_i2b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=10
XCIT_i2b vq_i2b x_i2b sky130_fd_pr__cap_mim_m3_1 W=10 L=6.56
CWX_i2b x_i2b 0 280f
CWG_i2b g_i2b 0 148f
CKG_i2b x_i2b g_i2b 46f

* one Cq MOS unit alone: gate on vg0, drain and source on vds
Vg_mos gm vh dc 0 ac 0
Em xe 0 vds 0 1
Vx_mos xm xe dc 0
XMOS xm gm xm 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
* Tight tolerances keep each DC point converged. At the default reltol a sweep point can stop one Newton
* step short, which moved the 1% point of a known tanh curve by 3%.
option reltol=1e-6 vntol=1e-9 abstol=1e-15
shell rm -f blk_int.par

* Points 0 to 8 are the written grid, and point 9 (0.30 V) gives the printed figures.
let vt = 0.10 + 0.0625*vector(10)
let vt[9] = 0.30
let clipv = 0.05*(vector(41) - 20)
let w = 2*pi*100e3
let kb = 1.380649e-23
let big = 1e30

* Results, big until measured. Jig number jn (i1 0, i2a 1, i2b 2) and point k share index 10*jn + k.
let g = big*unitvec(30)
let gout = big*unitvec(30)
let tau = big*unitvec(30)
let cin = big*unitvec(30)
let cout = big*unitvec(30)
let xi = big*unitvec(30)
let a0 = big*unitvec(30)
let cinj = big*unitvec(30)
let tauinj = big*unitvec(30)
let lvl = big*unitvec(3)
let cmos = big*unitvec(10)
let temp_k = big
foreach j i1 i2a i2b
  foreach k 0 1 2 3 4 5 6 7 8
    let clip_$j$k = big*unitvec(41)
    let oclip_$j$k = big*unitvec(41)
  end
end

op
let const.temp_k = v(tk)
destroy all

foreach k 0 1 2 3 4 5 6 7 8 9
  let vtk = vt[$k]
  alter Vtune dc = $&vtk

  * Cq MOS unit
  alter Vg_mos ac = 1
  ac dec 1 1k 100k
  alter Vg_mos ac = 0
  let t_y = i(Vx_mos)/v(gm)
  if abs(frequency[2]/100e3 - 1) lt 1e-9
    let const.cmos[$k] = imag(t_y[2])/w
  end
  destroy all

  set jn = 0
  foreach j i1 i2a i2b
    let n = 10*$jn + $k
    set n = "$&n"

    * input drive, output held
    alter Vi_$j ac = 1
    ac dec 1 1k 100k
    alter Vi_$j ac = 0
    let t_vin = v(in_$j) - v(vh)
    let t_y = -i(Vo_$j)/t_vin
    let t_ii = -i(Vi_$j)/t_vin
    if abs(frequency[2]/100e3 - 1) lt 1e-9
      let const.g[$n] = mag(t_y[2])
      let const.tau[$n] = -ph(t_y[2])/w
      let const.cin[$n] = imag(t_ii[2])/w
    end
    destroy all

    * output drive, input held
    alter Vo_$j ac = 1
    ac dec 1 1k 100k
    alter Vo_$j ac = 0
    let t_yo = -i(Vo_$j)/(v(out_$j) - v(vh))
    if (abs(frequency[0]/1e3 - 1) lt 1e-9) & (abs(frequency[2]/100e3 - 1) lt 1e-9)
      let const.gout[$n] = real(t_yo[0])
      let const.cout[$n] = imag(t_yo[2])/w
      let const.a0[$n] = g[$n]/mag(t_yo[0])
    end
    destroy all

    * short-circuit output current noise, across the noiseless 1 Ohm Rs
    noise v(out_$j,so_$j) Vi_$j lin 1 100k 100k
    if abs(frequency/100e3 - 1) lt 1e-9
      let const.xi[$n] = onoise_spectrum^2/(4*kb*temp_k*g[$n])
    end
    destroy all

    * current inputs
    if $jn gt 0
      alter Vq_$j ac = 1
      ac dec 1 1k 100k
      alter Vq_$j ac = 0
      let t_y = i(Vo_$j)/(v(vq_$j) - v(vh))
      if abs(frequency[2]/100e3 - 1) lt 1e-9
        let const.cinj[$n] = imag(t_y[2])/w
        let const.tauinj[$n] = (pi/2 - ph(t_y[2]))/w
      end
      destroy all
    end

    let jv = $jn + 1
    set jn = "$&jv"
  end

  * DC curves: i_out is the current out of the output into its hold
  if $k lt 9
    dc Vio -1 1 0.05
    foreach j i1 i2a i2b
      let t_i = i(Vo_$j)
      if length(t_i) = 41
        let const.clip_$j$k = t_i - t_i[20]
      end
    end
    destroy all
    dc Voo -1 1 0.05
    foreach j i1 i2a i2b
      let t_i = i(Vo_$j)
      if length(t_i) = 41
        let const.oclip_$j$k = t_i - t_i[20]
      end
    end
    destroy all
  end

  * 1% clipping level on a 10 mV grid, at 0.30 V only
  if $k = 9
    dc Vio -1 1 0.01
    set jn = 0
    foreach j i1 i2a i2b
      let t_i = i(Vo_$j)
      if length(t_i) = 201
        * Take the small-signal slope from the 10 and 20 mV differences extrapolated to zero: a plain
        * 10 mV difference carries the curve's own bend and moved the 1% point by 3% in a tanh test.
        let t_gs = (4*(t_i[101] - t_i[99])/0.02 - (t_i[102] - t_i[98])/0.04)/3
        let t_n = vector(101)
        let t_n[0] = 1
        let t_rp = (t_i[100,200] - t_i[100])/(0.01*t_gs*t_n)
        let t_rn = (t_i[100,0] - t_i[100])/(-0.01*t_gs*t_n)
        let t_rp[0] = 1
        let t_rn[0] = 1
        let t_lvl = big
        let t_m = 1
        while (t_m le 100) & (t_lvl ge big)
          if t_rp[t_m] lt 0.99
            let t_lvl = 0.01*(t_m - 1 + (t_rp[t_m-1] - 0.99)/(t_rp[t_m-1] - t_rp[t_m]))
          end
          if t_rn[t_m] lt 0.99
            let t_ln = 0.01*(t_m - 1 + (t_rn[t_m-1] - 0.99)/(t_rn[t_m-1] - t_rn[t_m]))
            if t_ln lt t_lvl
              let t_lvl = t_ln
            end
          end
          let t_m = t_m + 1
        end
        let const.lvl[$jn] = t_lvl
      end
      let jv = $jn + 1
      set jn = "$&jv"
    end
    destroy all
  end

  let t = 1e6*g[20 + $k]
  echo "blk_int at vtune $&vtk: i2b G = $&t uS"
end

* A missing vector fails its check, as no condition on it holds.
let bad = 0
if (temp_k gt 200) & (temp_k lt 400)
else
  let bad = 1
  echo "blk_int: no corner temperature"
end
if (vecmax(cmos) lt big) & (vecmin(cmos) gt 0)
else
  let bad = 1
  echo "blk_int: the Cq MOS unit's capacitance is missing"
end
if (vecmax(abs(a0)) lt big) & (vecmax(lvl) lt big)
else
  let bad = 1
  echo "blk_int: an A0 or a clipping level is missing"
end
if (vecmax(abs(w*tau)) lt pi/2) & (vecmax(abs(w*tauinj[10,29])) lt pi/2)
else
  let bad = 1
  echo "blk_int: a lag is missing or beyond 90 degrees (not an inverting integrator)"
end
let t_min = min(min(vecmin(g), vecmin(gout)), min(min(vecmin(cin), vecmin(cout)), vecmin(xi)))
let t_max = max(max(vecmax(g), vecmax(gout)), max(max(vecmax(cin), vecmax(cout)), vecmax(xi)))
if (t_max lt big) & (t_min gt 0)
else
  let bad = 1
  echo "blk_int: a G, g_out, capacitance or noise factor is missing or not positive"
end
if (vecmax(cinj[10,29]) lt big) & (vecmin(cinj[10,29]) gt 0)
else
  let bad = 1
  echo "blk_int: an injected current is missing"
end
foreach j i1 i2a i2b
  foreach k 0 1 2 3 4 5 6 7 8
    if (vecmax(abs(clip_$j$k)) lt big) & (vecmax(abs(oclip_$j$k)) lt big)
    else
      let bad = 1
      echo "blk_int: jig $j: a DC curve at point $k is missing"
    end
  end
end
if bad gt 0
  echo "blk_int: no figure is printed and no parameter is written"
  quit 1
end

* parameters: name index value, SI units
foreach k 0 1 2 3 4 5 6 7 8
  let t = vt[$k]
  echo "vt $k $&t" >> blk_int.par
end
set jn = 0
foreach j i1 i2a i2b
  foreach k 0 1 2 3 4 5 6 7 8
    let n = 10*$jn + $k
    let t = g[n]
    echo "{$j}_g $k $&t" >> blk_int.par
    let t = gout[n]
    echo "{$j}_gout $k $&t" >> blk_int.par
    let t = tau[n]
    echo "{$j}_tau $k $&t" >> blk_int.par
    let t = cin[n]
    echo "{$j}_cin $k $&t" >> blk_int.par
    let t = cout[n]
    echo "{$j}_cout $k $&t" >> blk_int.par
    let t = xi[n]
    echo "{$j}_xi $k $&t" >> blk_int.par
    if $jn gt 0
      let t = cinj[n]
      echo "{$j}_cinj $k $&t" >> blk_int.par
      let t = tauinj[n]
      echo "{$j}_tauinj $k $&t" >> blk_int.par
    end
  end
  let jv = $jn + 1
  set jn = "$&jv"
end
foreach k 0 1 2 3 4 5 6 7 8
  let t = cmos[$k]
  echo "cmos $k $&t" >> blk_int.par
end
let m = 0
while m lt 41
  let t = clipv[m]
  echo "clipv $&m $&t" >> blk_int.par
  let m = m + 1
end
foreach j i1 i2a i2b
  foreach k 0 1 2 3 4 5 6 7 8
    let row = clip_$j$k
    let m = 0
    while m lt 41
      let n = $k*41 + m
      let t = row[m]
      echo "{$j}_clip $&n $&t" >> blk_int.par
      let m = m + 1
    end
  end
  foreach k 0 1 2 3 4 5 6 7 8
    let row = oclip_$j$k
    let m = 0
    while m lt 41
      let n = $k*41 + m
      let t = row[m]
      echo "{$j}_oclip $&n $&t" >> blk_int.par
      let m = m + 1
    end
  end
end

* figures at vtune 0.30 V, jig i2b
let f_g = 1e6*g[29]
let f_a0 = a0[29]
let f_phi = 180/pi*w*tau[29]
let f_q = 1/abs(1/f_a0 - w*tau[29])
let f_gout = 1e9*gout[29]
let f_tau = 1e9*tau[29]
let f_cin = 1e15*cin[29]
let f_cout = 1e15*cout[29]
let f_xi = xi[29]
let f_cinj = 1e12*cinj[29]
let f_tauinj = 1e9*tauinj[29]
let f_cmos = 1e15*cmos[9]
echo "g_us_030 = $&f_g"
echo "a0_030 = $&f_a0"
echo "phi_deg_030 = $&f_phi"
echo "qint_030 = $&f_q"
echo "gout_ns_030 = $&f_gout"
echo "tau_ns_030 = $&f_tau"
echo "cin_ff_030 = $&f_cin"
echo "cout_ff_030 = $&f_cout"
echo "xi_030 = $&f_xi"
echo "cinj_pf_030 = $&f_cinj"
echo "tauinj_ns_030 = $&f_tauinj"
echo "cmos_ff_030 = $&f_cmos"
set jn = 0
foreach j i1 i2a i2b
  let f_lvl = 1e3*lvl[$jn]
  echo "{$j}_clip_mv_030 = $&f_lvl"
  let jv = $jn + 1
  set jn = "$&jv"
end
.endc
.end
