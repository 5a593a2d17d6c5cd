* botrmsprobe: top of the macro, wiring only
.subckt botrmsprobe tap out ibias sl6 sl5 sl4 sl3 sl2 sl1 sl0 ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 vdd vss
Xdac  ibias sl6 sl5 sl4 sl3 sl2 sl1 sl0 iref ib_drv ib_sqr ib_ota ib_sqrt vcm vdd vss botrms_dac
Xcore tap msp msn ib_drv ib_sqr vcm vdd vss botrms_core
Xota  msp msn ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 ims ib_ota vdd vss botrms_ota
Xsqrt ims iref out ib_sqrt vdd vss botrms_sqrt
.ends botrmsprobe
