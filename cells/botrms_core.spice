* botrms_core: input driver and squarer, the drawn core
.include botrms_drv.spice
.include botrms_sqr.spice
.subckt botrms_core tap msp msn ib_drv ib_sqr vcm vdd vss
Xdrv tap xp xn ib_drv vcm vdd vss botrms_drv
Xsqr xp xn xp xn msp msn ib_sqr vdd vss botrms_sqr
.ends botrms_core
