supply: supply current at 1.2 V, typical, 27 C
* Specification, Conditions (Supply current): mean current into vdd plus the 20 uA of ibias over
* 1 us of a transient, the largest of no input and -5 dBm, with intercept code 0 and 1023, every
* slope bit on. Four copies of the detector, each with its own supply source, run side by side
* (they share nothing but vss); the mean is over 0.5 to 1.5 us, after the averaging has settled.
.include cells/botrmsprobe.spice
.option method=trap
* four supplies: a = no input, ic 0; b = no input, ic 1023; c = -5 dBm, ic 0; d = -5 dBm, ic 1023
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Vddd vddd 0 {vdd}
Ia vdda iba dc 20u
Ib vddb ibb dc 20u
Ic vddc ibc dc 20u
Id vddd ibd dc 20u
* -5 dBm on a 50 ohm line: 0.1778 V peak on the line, 0.3557 V open-circuit behind 50 ohm
Vsc srcc 0 dc 0 sin(0 0.35566 2.4e9)
Vsd srcd 0 dc 0 sin(0 0.35566 2.4e9)
Rsc srcc tapc 50
Rtc tapc 0 50
Rsd srcd tapd 50
Rtd tapd 0 50
Rta tapa 0 25
Rtb tapb 0 25
Cla outa 0 2p
Clb outb 0 2p
Clc outc 0 2p
Cld outd 0 2p
* slope bits all on (logic 1 = that copy's vdd); intercept 0 (a, c) or 1023 (b, d)
Xa tapa outa iba vdda vdda vdda vdda vdda vdda vdda 0 0 0 0 0 0 0 0 0 0 vdda 0 botrmsprobe
Xb tapb outb ibb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb 0 botrmsprobe
Xc tapc outc ibc vddc vddc vddc vddc vddc vddc vddc 0 0 0 0 0 0 0 0 0 0 vddc 0 botrmsprobe
Xd tapd outd ibd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd 0 botrmsprobe
.save i(vdda) i(vddb) i(vddc) i(vddd)
.tran 25p 1.5u 0 25p
.control
run
meas tran ia avg i(vdda) from=0.5u to=1.5u
meas tran ib avg i(vddb) from=0.5u to=1.5u
meas tran ic avg i(vddc) from=0.5u to=1.5u
meas tran id avg i(vddd) from=0.5u to=1.5u
let ma = -ia * 1000 + 0.02
let mb = -ib * 1000 + 0.02
let mc = -ic * 1000 + 0.02
let md = -id * 1000 + 0.02
let worst = ma
if mb > worst
  let worst = mb
end
if mc > worst
  let worst = mc
end
if md > worst
  let worst = md
end
echo "idd_a_ma = $&ma"
echo "idd_b_ma = $&mb"
echo "idd_c_ma = $&mc"
echo "idd_d_ma = $&md"
echo "idd_ma = $&worst"
.endc
.end
