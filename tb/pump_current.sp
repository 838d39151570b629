gimbalclock pump current of each code, operating points
.param vcp_bias = 1.285
.param code = 0
.param up_on = 0
.param dn_on = 0

* supplies and static controls
vvss vss 0 0
vvdd vdd vss {vdd}
vvlogic vdd_logic vss {vdd_logic}
ven en_source vss {vdd_logic}
ren en_source en 1k
vcode0 code0_source vss {vdd_logic * (code - 2 * floor(code / 2))}
rcode0 code0_source code0 1k
vcode1 code1_source vss {vdd_logic * floor(code / 2)}
rcode1 code1_source code1 1k
vup up_source vss {vdd_logic * up_on}
rup up_source up 1k
vdn dn_source vss {vdd_logic * dn_on}
rdn dn_source dn 1k

* bias and pump, the output held at the lock point
xbias vdd vdd_logic vss en vbn iptat vpreset vth_lo vth_hi bias
xcp vdd vdd_logic vss iptat up dn en code0 code1 vcp cp
vout vcp vss {vcp_bias}

.control
foreach code 0 1 2 3
  alterparam code = $code
  alterparam up_on = 0
  alterparam dn_on = 0
  reset
  op
  let current = i(vout)
  set idle = "$&current"
  alterparam up_on = 1
  reset
  op
  let current = i(vout)
  set sink = "$&current"
  alterparam up_on = 0
  alterparam dn_on = 1
  reset
  op
  let current = i(vout)
  echo "idle_$code = $idle"
  echo "up_$code = $sink"
  echo "dn_$code = $&current"
end
.endc
.end
