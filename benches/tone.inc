* livq tone measurement
.control

* preset the search
set tone_found = 0
set tone_nets_thd = ( )
set th_save = ( src out )
unset hm_nets
if $?tone_nets
  set hm_nets = ( $tone_nets )
  set th_save = ( src out $tone_nets )
end
let th_n = 0
let th_a = $tone_amp
let th_alo = -1
let th_tlo = -1
let th_olo = -1
let th_ahi = -1
let th_thi = -1
let th_ohi = -1
let th_done = 0
let th_bracket = 0
let th_fail = 0
if $tuned = 0
  let th_done = 1
end

* take the bench's settle and step, else 500 us and 50 ns
* THD at ss_hot's 1 % drive reads 0.9978 % at 50 ns and 0.9980 % at 100 ns, so a step finer than 50 ns buys
* nothing there. Each bench sets its own settle and step from its convergence check.
if $?tone_settle
  set th_settle = $tone_settle
else
  set th_settle = 500e-6
end
if $?tone_step
  set th_step = $tone_step
else
  set th_step = 50n
end

* run the tone, keeping the 10 periods after the settle
while th_done = 0
  set th_as = "$&th_a"
  alter @Vsig[sin] = [ $tone_dc $th_as $tone_f0 ]
  let th_tstart = $th_settle
  let th_tstop = th_tstart + 10/$tone_f0
  set th_t1 = "$&th_tstart"
  set th_t2 = "$&th_tstop"
  save $th_save
  tran $th_step $th_t2 $th_t1 $th_step
  set hm_f0 = $tone_f0
  set hm_t1 = "$th_t1"
  set hm_t2 = "$th_t2"
.endc
.include benches/harm.inc
.control
  destroy $curplot
  setplot const
  let th_n = th_n + 1

* stop on a run with no THD
  if $?thd_pct
    echo "tone: run $&th_n, source $th_as V peak, output $h1_out V peak, THD $thd_pct %"
  else
    echo "tone: run $&th_n at $th_as V peak measured no THD; no figure is printed"
    let th_done = 1
    let th_fail = 1
  end

* end a single run
  if ($tone_search = 0) and (th_fail = 0)
    let th_done = 1
    set tone_found = 1
    if $?hm_nets_thd
      set tone_nets_thd = ( $hm_nets_thd )
    else
      unset tone_nets_thd
    end
  end
  if ($tone_search = 1) and (th_fail = 0)

* keep the largest pass below the least fail
    if $thd_pct le 1
      let th_alo = th_a
      let th_tlo = $thd_pct
      let th_olo = $h1_out
      if $?hm_nets_thd
        set tone_nets_thd = ( $hm_nets_thd )
      else
        unset tone_nets_thd
      end
    else
      let th_ahi = th_a
      let th_thi = $thd_pct
      let th_ohi = $h1_out
    end

* stop once the drives and the output levels lie within 2 %
* An output that folds back past the knee meets the output test alone, so the drives must meet it too.
    if (th_alo gt 0) and (th_ahi gt 0)
      if (th_ahi le 1.02*th_alo) and (th_ohi le 1.02*th_olo)
        let th_done = 1
        let th_bracket = 1
      else

* interpolate log(THD) in log(amplitude) within the bracket's middle half
* A knee bends the interpolation toward one end, so the middle half keeps each run cutting a quarter of the
* bracket at least. A bracket within twice the tolerance is halved instead, which closes it, and a failed
* interpolation keeps the preset midpoint.
        let th_ul = ln(th_alo)
        let th_uh = ln(th_ahi)
        let th_w = th_uh - th_ul
        let th_u = th_ul + th_w/2
        if th_w gt 2*ln(1.02)
          let th_u = th_ul + th_w*(0 - ln(th_tlo))/(ln(th_thi) - ln(th_tlo))
          if th_u lt th_ul + th_w/4
            let th_u = th_ul + th_w/4
          end
          if th_u gt th_uh - th_w/4
            let th_u = th_uh - th_w/4
          end
        end
        let th_a = exp(th_u)
      end
    else
      if th_alo gt 0
        let th_a = th_a*1.5
      else
        let th_a = th_a/1.5
      end
    end

* stop after 12 runs
    if th_n ge 12
      let th_done = 1
    end
  end
end

* report the largest pass once bracketed
if $tone_search = 1
  if th_bracket = 1
    let th_out = 1000*th_olo/sqrt(2)
    set out1pct_mv = "$&th_out"
    set tone_found = 1
  else
    echo "tone: 1 % THD not bracketed within 2 % in $&th_n runs; no figure is printed"
    unset tone_nets_thd
  end
end
.endc
