startup: supply ramp from 0 to vdd in 1 us with ibias, RF off, power-on codes, against the .op
.include cells/botrmsprobe.spice
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Ibias vdd ibias dc 20u pwl(0 0 1u 20u)
Rline tap 0 25
Cload out 0 2p
X1 tap out ibias 0 vdd 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 vdd 0 botrmsprobe
.control
op
wrdata op.txt v(x1.vcm) v(x1.xcore.xp) v(x1.xcore.xn) v(x1.ims) v(out)
tran 2n 6u
wrdata tran.txt v(x1.vcm) v(x1.xcore.xp) v(x1.xcore.xn) v(x1.ims) v(out)
echo "ramp_end_us = 1"
.endc
.end
