* botrms_core: the drawn core of botrmsprobe: input driver and squarer (see their files).
* The x nets live inside: the driver's drains feed both inputs of the squarer (x = y).
*   tap     RF in (the TX line node)
*   msp/msn mean-square output to botrms_ota
*   ib_drv  20 uA in,  ib_sqr 10 uA in,  vcm  CM target from the replica FVF in botrms_dac
.include botrms_drv.spice
.include botrms_sqr.spice
.subckt botrms_core tap msp msn ib_drv ib_sqr vcm vdd vss
Xdrv tap xp xn ib_drv vcm vdd vss botrms_drv
Xsqr xp xn xp xn msp msn ib_sqr vdd vss botrms_sqr
.ends botrms_core
