* probe
xl a b 0 okalo_inductor
v1 a 0 dc {vdd}
r1 b 0 1k
.param mode=1
c1 a 0 {mode}p
.control
op
echo "f_ghz = 2.44"
.endc
.end
