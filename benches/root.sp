root: law error of the root's I_o against sqrt(i_sig i_ref / 2), slope codes 0, 32, 127
* The OTA is stood in for by an ideal source into iin: the 5 uA pedestal plus i_sig, as the OTA
* delivers it. The root's own input offset (its pedestal copy against the 5 uA) is what the
* intercept DAC trims in the detector, so it is removed here: the pedestal copy's own error
* shifts the stimulus, and the residue is taken at 50 nA. The law error is then
* judged on I_o, the current of the loop's transconductor, never on out, which clips.
.param c6=0 c5=1 c4=0 c3=0 c2=0 c1=0 c0=0
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 20u
Vsl6 sl6 0 {vdd*c6}
Vsl5 sl5 0 {vdd*c5}
Vsl4 sl4 0 {vdd*c4}
Vsl3 sl3 0 {vdd*c3}
Vsl2 sl2 0 {vdd*c2}
Vsl1 sl1 0 {vdd*c1}
Vsl0 sl0 0 {vdd*c0}
Vdrv ib_drv 0 0.5
Vsqr ib_sqr 0 0.5
Vota ib_ota 0 0.5
Xdac ibias sl6 sl5 sl4 sl3 sl2 sl1 sl0 iref ib_drv ib_sqr ib_ota ib_sqrt vcm vdd 0 botrms_dac
Vref iref irefp 0
Iin vdd iin dc 5u
Xsqrt iin irefp out ib_sqrt vdd 0 botrms_sqrt
Cload out 0 2p
.control
let worst = 0
let fitlow = 0
let fithigh = 0
foreach code 0 32 127
  let b6 = floor($code / 64)
  let b5 = floor($code / 32) - 2 * floor($code / 64)
  alterparam c6 = $&b6
  alterparam c5 = $&b5
  alterparam c0 = 0
  if $code = 127
    alterparam c4 = 1
    alterparam c3 = 1
    alterparam c2 = 1
    alterparam c1 = 1
    alterparam c0 = 1
  else
    alterparam c4 = 0
    alterparam c3 = 0
    alterparam c2 = 0
    alterparam c1 = 0
  end
  reset
  op
  let pedv = abs(@n.xsqrt.xmped.nsg13_lv_nmos[ids]) + 2 * abs(@n.xsqrt.xmkq.nsg13_lv_pmos[ids]) - abs(@n.xsqrt.xmka.nsg13_lv_pmos[ids]) - 5u
  set offs = "$&pedv"
  set first = 1
  foreach isig 50n 80n 130n 200n 350n 600n 1u 1.7u 3u 5u 8u 14u 25u
    alter iin dc = 5u + $offs + $isig
    op
    let io = abs(@n.xsqrt.xmg.nsg13_lv_pmos[ids])
    let ir = i(vref)
    let isv = $isig
    if $first = 1
      let dv = isv - 2 * io * io / ir
      set delta = "$&dv"
      set first = 0
    end
    let err = 20 * log10(io / sqrt((isv - $delta) * ir / 2))
    echo "ROW $code $isig $&err $&v(out) $&v(xsqrt.g1) $&v(iin)"
    if abs(err) > worst
      let worst = abs(err)
    end
  end
  foreach scale 0.64 1 1.57
    let ilo = $scale * 180n
    alter iin dc = 5u + $offs + $&ilo
    op
    let iolo = abs(@n.xsqrt.xmg.nsg13_lv_pmos[ids])
    set iolov = "$&iolo"
    let ihi = $scale * 1.8u
    alter iin dc = 5u + $offs + $&ihi
    op
    let iohi = abs(@n.xsqrt.xmg.nsg13_lv_pmos[ids])
    let kfit = (iohi * iohi - $iolov * $iolov) / ($scale * 1.8u - $scale * 180n)
    let dfit = $iolov * $iolov / kfit - $scale * 180n
    set kv = "$&kfit"
    set dv = "$&dfit"
    foreach dbm -25 -22.5 -17.5 -15 -12.5 -7.5 -5
      let ip = $scale * 180n * 10 ^ (($dbm + 20) / 10)
      set ipv = "$&ip"
      alter iin dc = 5u + $offs + $ipv
      op
      let io = abs(@n.xsqrt.xmg.nsg13_lv_pmos[ids])
      let err = 20 * log10(io / sqrt($kv * ($ipv + ($dv))))
      echo "FIT $code $scale $dbm $&err $&v(out) $&v(iin)"
      if $dbm < -20
        if abs(err) > fitlow
          let fitlow = abs(err)
        end
      else
        if abs(err) > fithigh
          let fithigh = abs(err)
        end
      end
    end
  end
end
echo "law_err_db = $&worst"
echo "fit_low_db = $&fitlow"
echo "fit_high_db = $&fithigh"
.endc
.end
