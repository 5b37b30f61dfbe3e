* livq loop gain, Middlebrook double injection
.control
set lg_ok = 1
let lg_minv = 1000
foreach lg_vt $lg_vtunes
  alter Vtune dc = $lg_vt
  foreach lg_nm $lg_list

* inject the voltage, then the current
* The bench breaks each loop NAME at its driving node a_NAME with "Vp_NAME b_NAME a_NAME dc 0 ac 0" and
* "Ip_NAME 0 a_NAME dc 0 ac 0".
    alter Vp_$lg_nm ac = 1
    ac dec 50 1k 1g
    set lg_p1 = $curplot
    let lg_tv = -v(a_$lg_nm)/v(b_$lg_nm)
    alter Vp_$lg_nm ac = 0
    alter Ip_$lg_nm ac = 1
    ac dec 50 1k 1g
    set lg_p2 = $curplot
    let lg_il = -i(Vp_$lg_nm)
    let lg_ti = (1 - lg_il)/lg_il
    let lg_tv = {$lg_p1}.lg_tv

* combine both into T
    let lg_t = (lg_tv*lg_ti - 1)/(lg_tv + lg_ti + 2)
    alter Ip_$lg_nm ac = 0

* read the margin where |T| falls through 1
    let lg_tm = mag(lg_t)
    let lg_tp = 180/pi*cph(lg_t)
    let lg_fc = -1
    let lg_pc = -1000
    meas ac lg_fc when lg_tm=1 fall=1
    meas ac lg_pc find lg_tp at=lg_fc
    let lg_t0 = real(lg_t[0])
    let lg_pm = 180 + lg_pc

* Fail a loop whose |T| never falls through 1 or whose T at 1 kHz is not above 1 (positive feedback).
    let lg_good = (lg_fc gt 0) and (lg_t0 gt 1) and (lg_pc gt -900)
    set lg_gs = "$&lg_good"
    set lg_pms = "$&lg_pm"
    set lg_fcs = "$&lg_fc"
    set lg_t0s = "$&lg_t0"

* report the loop and keep the least margin
    setplot const
    destroy $lg_p1
    destroy $lg_p2
    if $lg_gs = 1
      echo "loop $lg_nm at vtune $lg_vt: T(1 kHz) = $lg_t0s, crossover $lg_fcs Hz, phase margin $lg_pms deg"
      if $lg_pms lt lg_minv
        let lg_minv = $lg_pms
      end
    else
      echo "loop $lg_nm at vtune $lg_vt: no margin (T(1 kHz) = $lg_t0s, crossover $lg_fcs Hz)"
      set lg_ok = 0
    end
  end
end
set lg_min = "$&lg_minv"
.endc
