* livq idle levels of the biquad outputs
.control

* preset, so that a failed measure reads as no figure
let id_va = -100
let id_vb = -100
let id_vg = 100
let id_ok = 0

* average each output and vg0 over id_t1 to id_t2
meas tran id_va avg v(xdut.va) from=$id_t1 to=$id_t2
meas tran id_vb avg v(xdut.vb) from=$id_t1 to=$id_t2
meas tran id_vg avg v(xdut.vg0) from=$id_t1 to=$id_t2

* keep the offset of larger size, with its sign
let id_da = 1000*(id_va - id_vg)
let id_db = 1000*(id_vb - id_vg)
let id_off = id_da
if abs(id_db) gt abs(id_da)
  let id_off = id_db
end
let id_ok = (id_va gt 0) and (id_vb gt 0) and (id_vg gt 0) and (id_vg lt 100)
.endc
