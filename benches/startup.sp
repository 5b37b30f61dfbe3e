* livq startup settling after a supply ramp

* KLU solver, as no noise analysis runs here
.options klu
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

* set the step and the windows
* The quiet window opens 1000 us after the ramp, the row's limit, so a later exit fails the row. The burst
* needs 400 us for the working check's gain, and its last 100 us are read.
set su_step = 500n
let su_quiet = 1000e-6
let su_avg = 50e-6
let su_burst = 400e-6
set su_all = 0
if $tuned = 1

* read the idle current at full supply
  op
  let su_vdd = v(vdd)
  set su_vdds = "$&su_vdd"
  destroy $curplot
  setplot const
  alter @Vdd[pwl] = [ 0 $su_vdds 1 $su_vdds ]
  tran $su_step 60u 0 $su_step
  meas tran su_idle avg i(Vdd) from=30u to=60u
  set su_idles = "$&su_idle"
  destroy $curplot
  setplot const

* ramp in 10 us, then 1 ms, each with quiet and a burst
  set su_all = 1
  let su_worst = 0
  let su_over = -1000
  let su_fwd = -1000
  let su_vds = -1000
  let su_xr = -1000
  let su_vg0 = -1000
  foreach su_tr 10e-6 1e-3
    let su_t0 = $su_tr
    let su_q1 = su_t0 + su_quiet
    let su_q2 = su_q1 + su_avg
    let su_b2 = su_q2 + su_burst
    let su_b1 = su_b2 - 100e-6
    set su_t0s = "$&su_t0"
    set su_q1s = "$&su_q1"
    set su_q2s = "$&su_q2"
    set su_b1s = "$&su_b1"
    set su_b2s = "$&su_b2"
    alter @Vdd[pwl] = [ 0 0 $su_t0s $su_vdds ]
    alter @Vsig[sin] = [ 1.65 0.141421 100k $su_q2s ]
    tran $su_step $su_b2s 0 $su_step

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
.include benches/overshoot.inc
.include benches/wells.inc
.control

* keep the worse ramp
    echo "startup: ramp $su_tr s: current/idle $wk_ir, va-vg0 $wk_da mV, vb-vg0 $wk_db mV, burst gain $wk_g dB, settling $st_us us, working $wk_ok"
    echo "startup: ramp $su_tr s: rise above final of vds $ov_vds mV, xr $ov_xr mV, vg0 $ov_vg0 mV"
    echo "startup: ramp $su_tr s: largest forward junction $wf_v V, $wf_at"
    if $ov_ok = 0
      set su_all = 0
    end
    if $wf_ok = 0
      set su_all = 0
    end
    if $ov_ok = 1
      if $ov_worst gt su_over
        let su_over = $ov_worst
      end
      if $ov_vds gt su_vds
        let su_vds = $ov_vds
      end
      if $ov_xr gt su_xr
        let su_xr = $ov_xr
      end
      if $ov_vg0 gt su_vg0
        let su_vg0 = $ov_vg0
      end
    end
    if $wf_ok = 1
      if $wf_v gt su_fwd
        let su_fwd = $wf_v
      end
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

* print the settling time, the overshoot and the forward bias
if $su_all = 1
  echo "settle_us = $&su_worst"
  echo "vds_overshoot_mv = $&su_over"
  echo "vds_rise_mv = $&su_vds"
  echo "xr_rise_mv = $&su_xr"
  echo "vg0_rise_mv = $&su_vg0"
  echo "well_forward_v = $&su_fwd"
else
  echo "startup: the filter did not work after a ramp, a line or a junction was not read, or it did not tune; no figure is printed"
end
.endc
.end
