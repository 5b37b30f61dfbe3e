* livq forward bias of p+ diffusions
.control
set wf_ok = 0
set wf_v = none
set wf_at = none

* walk the pairs, each diffusion then its well
* The pairs come from the netlist in wf_pairs. Without them nothing is judged and wf_ok stays 0.
if $?wf_pairs
  let wf_max = -1000
  let wf_n = 0
  let wf_bad = 0
  set wf_odd = 1
  foreach wf_node $wf_pairs
    if $wf_odd = 1
      set wf_diff = $wf_node
      set wf_odd = 0
    else
      let wf_now = -1000
      let wf_now = vecmax(v($wf_diff) - v($wf_node))
      if wf_now = -1000
        let wf_bad = 1
      end
      if wf_now gt wf_max
        let wf_max = wf_now
        set wf_at = "$wf_diff over $wf_node"
      end
      let wf_n = wf_n + 1
      set wf_odd = 1
    end
  end

* pass the largest when every pair was read
  if (wf_n gt 0) and ($wf_odd = 1) and (wf_bad = 0)
    set wf_v = "$&wf_max"
    set wf_ok = 1
  end
end
.endc
