headroom
* ======================================================================
* headroom.sp  Least Vds over Vdsat at both ends of the swing
* ======================================================================

.include benches/harness.spice

* corner and overrides after the defaults, so that they win
.include corner.spice
.include cells/lardiff.spice
.include cells/core.spice
.include cells/bias.spice
.include cells/ctrl.spice
.include cells/fbnet.spice
.include cells/ota.spice
.include cells/cmfb1.spice
.include cells/dda.spice
.csparam mode={mode}
.csparam vdd={vdd}
.csparam vcmv={vcmv}

xdut   vdd 0 vddd inp inn outp outn vcm iref mode lardiff

* ----------------------------------------------------------------------
* Vds - Vdsat of every saturated core device
* ----------------------------------------------------------------------
* 0.4 V differential in puts one output at 2.2 V and the other at 1.4 V,
* and the reversed drive swaps them, so each device is seen at both ends.
* The lower halves of the DDA's series tails are left out: each stack
* works as one long device, saturated at its top.
.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
echo "resolved mode=$&mode vdd=$&vdd"

set nmos = ( xota.xm0 xota.xm1 xota.xm2 xota.xm8 xota.xm9 xota.xm8c xota.xm9c )
set nmos = ( $nmos xota.xm10 xota.xm11 xota.xm12 xota.xm13 )
set nmos = ( $nmos xcm1.xm0a xcm1.xm0b xcm1.xm1a xcm1.xm1b xcm1.xm2a xcm1.xm2b )
set nmos = ( $nmos xdda.xa1 xdda.xa2 xdda.xb1 xdda.xb2 )
set nmos = ( $nmos xdda.xta1a xdda.xta1b xdda.xta2a xdda.xta2b )
set nmos = ( $nmos xdda.xtb1a xdda.xtb1b xdda.xtb2a xdda.xtb2b )
set pmos = ( xota.xm3a xota.xm4a xota.xm3b xota.xm4b xota.xm5 xota.xm6 xota.xm7 )
set pmos = ( $pmos xcm1.xm3 xdda.xld xdda.xlr xdda.xcp xdda.xcn )

let least_mv = 1e6
let vid = vector(2)
let vid[0] = 0.4
let vid[1] = -0.4
let side = 0
while side < 2
  let vhalf = vid[side]/2
  alter vip dc = $&vcmv + $&vhalf
  alter vin dc = $&vcmv - $&vhalf
  op
  let edge_mv = 1e6
  foreach dev $nmos
    let margin = (abs(@n.xdut.xloops.xcore.{$dev}.nsg13_hv_nmos[vds]) - abs(@n.xdut.xloops.xcore.{$dev}.nsg13_hv_nmos[vdss]))*1000
    if margin < edge_mv
      let edge_mv = margin
      set edge_dev = $dev
    end
  end
  foreach dev $pmos
    let margin = (abs(@n.xdut.xloops.xcore.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xloops.xcore.{$dev}.nsg13_hv_pmos[vdss]))*1000
    if margin < edge_mv
      let edge_mv = margin
      set edge_dev = $dev
    end
  end
  let outp = v(outp)
  let outn = v(outn)
  echo "at outp=$&outp outn=$&outn the least margin is in $edge_dev"
  if edge_mv < least_mv
    let least_mv = edge_mv
    set least_dev = $edge_dev
  end
  let side = side + 1
end
* correction current at rest
alter vip dc = $&vcmv
alter vin dc = $&vcmv
op
let icorr_ua = abs(@n.xdut.xloops.xcore.xdda.xcp.nsg13_hv_pmos[ids])*1e6
let surplus_ua = (abs(@n.xdut.xloops.xcore.xota.xm8.nsg13_hv_nmos[ids]) - abs(@n.xdut.xloops.xcore.xota.xm5.nsg13_hv_pmos[ids])/2)*1e6
echo "icorr_ua = $&icorr_ua"
echo "surplus_ua = $&surplus_ua"

* a device list that matched nothing leaves least_mv at its start value
if least_mv < 1e5
  echo "least device $least_dev"
  echo "headroom_mv = $&least_mv"
end
.endc
.end
