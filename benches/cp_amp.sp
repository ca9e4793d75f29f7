cp_amp: loop gains of the pump's dump amplifier and V-to-I, as loaded in the pump

* bias
Vbias vdd_bias 0 {vdd}
Ibias vdd_bias ibias 5u
Xbias vdd_bias 0 ibias vdd_bias vbn vbp vbna enr nutrec_bias

* logic drivers
.param upheld = 0 dnheld = 0 level = 0.45
Vlogic vdd_logic 0 {vdd}
Vuphold uphold 0 dc {upheld * vdd}
Vdnhold dnhold 0 dc {dnheld * vdd}
Xupb upb uphold vdd_logic 0 sg13g2_inv_1
Xup up upb vdd_logic 0 sg13g2_inv_1
Xdnb dnb dnhold vdd_logic 0 sg13g2_inv_1
Xdn dn dnb vdd_logic 0 sg13g2_inv_1

* the pump's two halves as nutrec_cp joins them, EN high, VCTRL driven
* The preset is left out: with EN high it loads VCTRL alone, which the source drives.
Vcp vdd_cp 0 {vdd}
Xcore vdd_cp 0 up upb dn dnb vdd_cp vbn vbp vctrl vctrl dump pbias nutrec_cpcore
Xamp vdd_cp 0 vbn vbp pbias vctrl inn dump nutrec_cpamp
Vin vctrl 0 dc {level} ac 0

* loop break at the amplifier's feedback input
Lbreak dump inn 1G
Cbreak inn drive 1
Vdrive drive 0 dc 0 ac 1

* Newton starts from these levels: from zero the bias diodes leave IBIAS singular, and
* at ss the operating point fell back to a transient one that left the amplifier railed.
.nodeset v(ibias)=0.35 v(vbna)=0.35 v(vbn)=0.35 v(vbp)={vdd - 0.5} v(pbias)={vdd - 0.5}
.nodeset v(xcore.gate)=0.5 v(xcore.xvtoi.sense)={level} v(dump)={level} v(inn)={level} v(xamp.drive)=0.4

.control
op
let supply = v(vdd_cp)
let level = supply - 0.22
set rate16 = "$&level"
let level = supply - 0.12
set top = "$&level"
set levels = ( 0.45 $rate16 $top )
set names = ( low rate16 high )

* V-to-I, with the amplifier's loop closed
* The V-to-I's loop closes inside nutrec_vtoi and its input is the loop's reference,
* so its loop gain comes from the follower's response H as H / (1 - H). Against a
* break in a copy of the cell this reads 1 to 4 degrees low.
set vtoi_least = 180
foreach point 1 2 3
  alterparam level = $levels[$point]
  reset
  alter lbreak = 1p
  alter cbreak = 1e-18
  alter Vdrive ac = 0
  alter Vin ac = 1
  ac dec 20 10 1g
  let sense = v(xcore.xvtoi.sense) / v(vctrl)
  let loop = sense / (1 - sense)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac phase find loop_deg when loop_db=0
  let margin = 180 + phase
  echo "vtoi_pm_{$names[$point]}_deg = $&margin"
  if margin < $vtoi_least
    set vtoi_least = "$&margin"
  end
end

* amplifier, broken, with no request, with UP held and with DN held
* Each state moves DUMP's share of the pump current, and with it the driver's current.
set states = ( idle up down )
set pm_least = 180
set settled = 1
set ugf_least = 1e9
set gain_least = 1e3
foreach state 1 2 3
  alterparam upheld = 0
  alterparam dnheld = 0
  if $state = 2
    alterparam upheld = 1
  end
  if $state = 3
    alterparam dnheld = 1
  end
  foreach point 1 2 3
    alterparam level = $levels[$point]
    reset
    op
    let offset = abs(v(dump) - v(vctrl))
    if offset > 0.02
      echo "DUMP is $&offset V from VCTRL: the operating point did not settle"
      set settled = 0
    end
    ac dec 20 10 1g
    let loop = -v(dump) / v(inn)
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    meas ac ugf when loop_db=0
    meas ac phase find loop_deg when loop_db=0
    meas ac gain find loop_db at=10
    let margin = 180 + phase
    echo "pm_{$states[$state]}_{$names[$point]}_deg = $&margin"
    if margin < $pm_least
      set pm_least = "$&margin"
    end
    if ugf < $ugf_least
      set ugf_least = "$&ugf"
    end
    if gain < $gain_least
      set gain_least = "$&gain"
    end
  end
end

let pm_deg = $pm_least
let ugf_mhz = $ugf_least / 1e6
let dc_gain_db = $gain_least
let vtoi_pm_deg = $vtoi_least
if $settled = 1
  echo "pm_deg = $&pm_deg"
end
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "vtoi_pm_deg = $&vtoi_pm_deg"
.endc

.end
