* livq startup settling after a supply ramp
.include ip/livq_bqa.sp
.include ip/livq_bqb.sp
.include ip/livq.sp

* reference current rises with the supply
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Giref vdd iref vdd 0 {5u/vdd}
Vtune vtune 0 0.3
Vsig src 0 dc 1.65 ac 1 sin(1.65 0 100k)
Rsrc src in 1k
XDUT in out vtune iref vdd 0 livq
Cload out 0 2p

* tune to 100 kHz
.control
set num_threads=1
set tune_target = 100e3
set tune_tol = 100
set tune_lo = 0.10
set tune_hi = 0.60
.endc
.include benches/tune.inc
.control
set su_all = 0
if $tuned = 1
* read the idle current at full supply
  op
  let su_vdd = v(vdd)
  set su_vdds = "$&su_vdd"
  destroy $curplot
  setplot const
  alter @Vdd[pwl] = [ 0 $su_vdds 1 $su_vdds ]
  tran 100n 200u 0 100n
  meas tran su_idle avg i(Vdd) from=100u to=200u
  set su_idles = "$&su_idle"
  destroy $curplot
  setplot const

* ramp in 10 us, then 1 ms, each with quiet and a burst
  set su_all = 1
  let su_worst = 0
  let su_vds = -1000
  foreach su_tr 10e-6 1e-3
    let su_t0 = $su_tr
    let su_q1 = su_t0 + 1.3e-3
    let su_q2 = su_t0 + 1.5e-3
    let su_b2 = su_q2 + 0.7e-3
    let su_b1 = su_b2 - 100e-6
    set su_t0s = "$&su_t0"
    set su_q1s = "$&su_q1"
    set su_q2s = "$&su_q2"
    set su_b1s = "$&su_b1"
    set su_b2s = "$&su_b2"
    alter @Vdd[pwl] = [ 0 0 $su_t0s $su_vdds ]
    alter @Vsig[sin] = [ 1.65 0.141421 100k $su_q2s ]
    tran 100n $su_b2s 0 100n

* check settling and the working filter
    set st_t0 = "$su_t0s"
    set st_f1 = "$su_q1s"
    set st_f2 = "$su_q2s"
    set st_band = 0.01
    set hm_f0 = 100e3
    set hm_t1 = "$su_b1s"
    set hm_t2 = "$su_b2s"
    set wk_q1 = "$su_q1s"
    set wk_q2 = "$su_q2s"
    set wk_idle = "$su_idles"
.endc
.include benches/settle.inc
.include benches/harm.inc
.include benches/working.inc

* measure the rise of vds above its final level
.control
    let vo_fin = -1
    let vo_max = -1
    meas tran vo_fin avg v(xdut.vds) from=$su_q1s to=$su_q2s
    meas tran vo_max max v(xdut.vds) from=0 to=$su_q1s
    let vo_rise = 1e3*(vo_max - vo_fin)
    echo "startup: ramp $su_tr s: vds final $&vo_fin V, largest $&vo_max V"

* keep the worse ramp
    echo "startup: ramp $su_tr s: current/idle $wk_ir, va-vg0 $wk_da mV, vb-vg0 $wk_db mV, burst gain $wk_g dB, settling $st_us us, working $wk_ok"
    if vo_fin lt 0
      set su_all = 0
    end
    if vo_rise gt su_vds
      let su_vds = vo_rise
    end
    if $wk_ok = 0
      set su_all = 0
    else
      if $st_us gt su_worst
        let su_worst = $st_us
      end
    end
    setplot const
    destroy all
  end
end

* print the settling time
if $su_all = 1
  echo "settle_us = $&su_worst"
  echo "vds_overshoot_mv = $&su_vds"
else
  echo "startup: the filter did not work after a ramp, or did not tune; no figure is printed"
end
.endc
.end
