* livq blk_int: integrator G, A0 and phase
* One livq_int with its amplifier, x loaded by biquad B's current inputs, input and output held at vg0.
* At each vtune it prints G and its phase lag at 100 kHz, A0 = G/g_out at 1 kHz and 1/|1/A0 - phi|.
Vdd vdd 0 {vdd}
Vtune vtune 0 0.3
Iref vdd iref 5u
XBIAS vtune iref vdd 0 vds vg0 vbp vbpc vba vbs vbl xr gr livq_bias
XBAMP vds xr gr vdd 0 vba livq_amp
Ein vin 0 vg0 0 1
Vac in vin dc 0 ac 1
Eo vo 0 vg0 0 1
Vo out vo dc 0 ac 0
XI in x out g vdd 0 vbp vbpc vbl livq_int
XA vds x g vdd 0 vba livq_amp
XCQ vo x sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6
XCQT vo x sky130_fd_pr__cap_mim_m3_1 W=10 L=4.13
XCQMA x vo x 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMB x vo x 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMC x vo x 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCQMD x vo x 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCI vo x sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=10
XCIT vo x sky130_fd_pr__cap_mim_m3_1 W=10 L=6.93
.control
set num_threads=1
foreach vt 0.10 0.20 0.30 0.40 0.50 0.60
  alter Vtune dc = $vt
  alter Vac ac = 1
  alter Vo ac = 0
  ac lin 1 100k 100k
  let y = -i(Vo)
  let gm_us = 1e6*mag(y)
  let phi = -atan(imag(y)/real(y))
  set gs = "$&gm_us"
  set phis = "$&phi"
  destroy $curplot
  setplot const
  alter Vac ac = 0
  alter Vo ac = 1
  ac lin 1 1k 1k
  let go = mag(i(Vo))
  set gos = "$&go"
  destroy $curplot
  setplot const
  let a0 = $gs*1e-6/$gos
  let qi = 1/abs(1/a0 - $phis)
  let phdeg = 180/pi*$phis
  echo "int at vtune $vt: G = $gs uS, phase lag at 100 kHz = $&phdeg deg, A0 = $&a0, Q_int = $&qi"
  if $vt = 0.30
    echo "g_us_030 = $gs"
    echo "a0_030 = $&a0"
    echo "phi_deg_030 = $&phdeg"
    echo "qint_030 = $&qi"
  end
end
.endc
.end
