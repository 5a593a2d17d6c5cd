tap_z: shunt impedance at the tap pin at 2.4 GHz, coupling capacitor and all behind it
.include cells/botrmsprobe.spice
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 20u
Vsl6 sl6 0 0
Vsl5 sl5 0 {vdd}
Vsl4 sl4 0 0
Vsl3 sl3 0 0
Vsl2 sl2 0 0
Vsl1 sl1 0 0
Vsl0 sl0 0 0
Vic9 ic9 0 {vdd}
Vic8 ic8 0 0
Vic7 ic7 0 0
Vic6 ic6 0 0
Vic5 ic5 0 0
Vic4 ic4 0 0
Vic3 ic3 0 0
Vic2 ic2 0 0
Vic1 ic1 0 0
Vic0 ic0 0 0
Cload out 0 2p
Vtap tap 0 dc 0 ac 1
X1 tap out ibias sl6 sl5 sl4 sl3 sl2 sl1 sl0 ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 vdd 0 botrmsprobe
.ac lin 3 2.3e9 2.5e9
.control
run
let zmag = mag(v(tap) / i(vtap))
meas ac z_ohm find zmag at=2.4e9
.endc
.end
