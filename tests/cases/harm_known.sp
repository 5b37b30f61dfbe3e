* harm.inc known answer

* 0.5 V peak tone, 4 and 3 mV harmonics (THD 1.000 %), 0.25 V peak source
Vsig src 0 sin(0 0.25 100k)
B1 out 0 V = 1.0 + 0.5*sin(2*pi*100e3*time) + 0.004*sin(2*pi*200e3*time+0.3) + 0.003*cos(2*pi*300e3*time)
R1 out 0 1k

* inner nets, THD 2.000 and 0.500 %
B2 n2 0 V = 0.5 + 0.2*sin(2*pi*100e3*time) + 0.004*sin(2*pi*200e3*time)
B3 n3 0 V = 0.1*cos(2*pi*100e3*time) + 0.0005*cos(2*pi*300e3*time+1)

* analyse 200 to 300 us of a longer run
.control
set num_threads=1
tran 20n 400u 0 20n
set hm_f0 = 100e3
set hm_t1 = 200e-6
set hm_t2 = 300e-6
set hm_nets = ( n2 n3 )
.endc
.include benches/harm.inc
.control
echo "thd_pct = $thd_pct"
echo "h1_out = $h1_out"
echo "h1_src = $h1_src"
if $?hm_nets_thd
  echo "thd_net_1 = $hm_nets_thd[1]"
  echo "thd_net_2 = $hm_nets_thd[2]"
end
.endc
.end
