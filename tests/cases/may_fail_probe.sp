* a measure that finds no crossing
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
tran 1u 10u
meas tran st_c1 when v(a)=5 cross=1
echo "probe = 1"
.endc
.end
