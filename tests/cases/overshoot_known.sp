* overshoot.inc known answer

* lines that rise 20, 50 and 30 mV above their final levels
.subckt lines
Bvds vds 0 V = 0.3 + 0.02*exp(-((time-100e-6)/20e-6)^2)
Bxr xr 0 V = 0.2 + 0.05*exp(-((time-200e-6)/20e-6)^2)
Bvg0 vg0 0 V = 1.6 + 0.03*exp(-((time-300e-6)/20e-6)^2)
.ends lines
XDUT lines

* read the rises
.control
set num_threads=1
tran 0.5u 1m 0 0.5u
set st_f1 = 0.8e-3
set st_f2 = 1e-3
.endc
.include benches/overshoot.inc
.control
echo "ov_ok = $ov_ok"
echo "ov_vds = $ov_vds"
echo "ov_xr = $ov_xr"
echo "ov_vg0 = $ov_vg0"
echo "ov_worst = $ov_worst"
.endc
.end
