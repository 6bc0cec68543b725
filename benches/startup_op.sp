startup_op: operating point of the bias block from several starting points

.include ../spice/bias.spice

* BIAS BLOCK WITH ITS LOADS
.subckt loaded avdd
iref avdd iref 100n
visrc isrc 0 {vdd-1}
visnk isnk 0 1
vgsrc gsrc 0 {vdd-1.2}
vgsnk gsnk 0 1.2
viota iota 0 {vdd-1.5}
vdump dump 0 {vdd/2}
xbias avdd 0 iref vcm vcmf vcmref dump iota isrc isnk gsrc gsnk bias
.ends

* COPIES
* Each copy starts from its own nodeset, so a second operating point shows as a copy that differs.
* ngspice reaches this circuit's operating point only by gmin stepping, which sets the nodesets
* aside, so the transient at the end also runs every copy from its own initial state.
vavdd avdd 0 {vdd}
xfree avdd loaded
xlow avdd loaded
xhigh avdd loaded
xoff avdd loaded
xkicked avdd loaded

* every node at 0
.nodeset v(xlow.iref)=0 v(xlow.xbias.ng)=0 v(xlow.xbias.pg)=0 v(xlow.xbias.kick)=0
.nodeset v(xlow.xbias.n0)=0 v(xlow.xbias.n1)=0 v(xlow.xbias.n2)=0 v(xlow.xbias.n3)=0 v(xlow.xbias.n4)=0
.nodeset v(xlow.xbias.fa)=0 v(xlow.xbias.fb)=0 v(xlow.xbias.mid)=0
.nodeset v(xlow.vcm)=0 v(xlow.vcmf)=0

* every node at avdd
.nodeset v(xhigh.iref)={vdd} v(xhigh.xbias.ng)={vdd} v(xhigh.xbias.pg)={vdd} v(xhigh.xbias.kick)={vdd}
.nodeset v(xhigh.xbias.n0)={vdd} v(xhigh.xbias.n1)={vdd} v(xhigh.xbias.n2)={vdd} v(xhigh.xbias.n3)={vdd}
.nodeset v(xhigh.xbias.n4)={vdd} v(xhigh.xbias.fa)={vdd} v(xhigh.xbias.fb)={vdd} v(xhigh.xbias.mid)={vdd}
.nodeset v(xhigh.vcm)={vdd} v(xhigh.vcmf)={vdd}

* both mirrors off, aid released
.nodeset v(xoff.iref)=0 v(xoff.xbias.ng)=0 v(xoff.xbias.kick)=0 v(xoff.xbias.pg)={vdd}

* both mirrors off, aid driving
.nodeset v(xkicked.iref)=0 v(xkicked.xbias.ng)=0 v(xkicked.xbias.kick)={vdd} v(xkicked.xbias.pg)={vdd}

* STARTING STATES FOR THE TRANSIENT
* The supply is up from the start. Each cap_cmim holds its charge on an inner node behind 55 mOhm,
* so the inner nodes get their own initial condition. xlow starts with every node and plate at 0,
* as after an instant supply step.
.ic v(xhigh.iref)={vdd} v(xhigh.xbias.ng)={vdd} v(xhigh.xbias.pg)={vdd} v(xhigh.xbias.kick)={vdd}
.ic v(xhigh.xbias.n0)={vdd} v(xhigh.xbias.n1)={vdd} v(xhigh.xbias.n2)={vdd} v(xhigh.xbias.n3)={vdd}
.ic v(xhigh.xbias.n4)={vdd} v(xhigh.xbias.fa)={vdd} v(xhigh.xbias.fb)={vdd} v(xhigh.xbias.mid)={vdd}
.ic v(xhigh.vcm)={vdd} v(xhigh.vcmf)={vdd} v(xhigh.xbias.xciref.1)={vdd}
.ic v(xhigh.xbias.xcvcm.1)={vdd} v(xhigh.xbias.xcvcmf.1)={vdd}
.ic v(xhigh.xbias.xcmid.1)={vdd} v(xhigh.xbias.xckick.1)={vdd}
.ic v(xoff.iref)=0 v(xoff.xbias.ng)=0 v(xoff.xbias.kick)=0 v(xoff.xbias.pg)={vdd} v(xoff.xbias.xckick.1)={vdd}
.ic v(xkicked.iref)=0 v(xkicked.xbias.ng)=0 v(xkicked.xbias.kick)={vdd} v(xkicked.xbias.pg)={vdd}
.ic v(xkicked.xbias.xckick.1)={vdd}

.control
op

* COPIES AGAINST THE FREE ONE
let spread_iref = max(max(abs(v(xlow.iref) - v(xfree.iref)), abs(v(xhigh.iref) - v(xfree.iref))),
+ max(abs(v(xoff.iref) - v(xfree.iref)), abs(v(xkicked.iref) - v(xfree.iref))))
let spread_ng = max(max(abs(v(xlow.xbias.ng) - v(xfree.xbias.ng)), abs(v(xhigh.xbias.ng) - v(xfree.xbias.ng))),
+ max(abs(v(xoff.xbias.ng) - v(xfree.xbias.ng)), abs(v(xkicked.xbias.ng) - v(xfree.xbias.ng))))
let spread_kick = max(max(abs(v(xlow.xbias.kick) - v(xfree.xbias.kick)), abs(v(xhigh.xbias.kick) - v(xfree.xbias.kick))),
+ max(abs(v(xoff.xbias.kick) - v(xfree.xbias.kick)), abs(v(xkicked.xbias.kick) - v(xfree.xbias.kick))))
let spread_isrc = max(max(abs(i(v.xlow.visrc) - i(v.xfree.visrc)), abs(i(v.xhigh.visrc) - i(v.xfree.visrc))),
+ max(abs(i(v.xoff.visrc) - i(v.xfree.visrc)), abs(i(v.xkicked.visrc) - i(v.xfree.visrc))))
let spread_isnk = max(max(abs(i(v.xlow.visnk) - i(v.xfree.visnk)), abs(i(v.xhigh.visnk) - i(v.xfree.visnk))),
+ max(abs(i(v.xoff.visnk) - i(v.xfree.visnk)), abs(i(v.xkicked.visnk) - i(v.xfree.visnk))))
let op_spread_mv = max(spread_iref, max(spread_ng, spread_kick)) * 1e3
let op_spread_pa = max(spread_isrc, spread_isnk) * 1e12
let iref_op = v(xfree.iref)
set iref_op = "$&iref_op"
let ng_op = v(xfree.xbias.ng)
set ng_op = "$&ng_op"
let kick_op = v(xfree.xbias.kick)
set kick_op = "$&kick_op"
let isrc_op = i(v.xfree.visrc)
set isrc_op = "$&isrc_op"
let isnk_op = i(v.xfree.visnk)
set isnk_op = "$&isnk_op"

* AID AT REST
* The follower's channel and its source junction both draw on the reference node.
let iref_v = v(xfree.iref)
let ng_v = v(xfree.xbias.ng)
let kick_v = v(xfree.xbias.kick)
let isrc_na = -i(v.xfree.visrc) * 1e9
let isnk_na = i(v.xfree.visnk) * 1e9
let aid_channel_fa = @n.xfree.xbias.xmkick.nsg13_hv_nmos[ids] * 1e15
let aid_junction_fa = @n.xfree.xbias.xmkick.nsg13_hv_nmos[isb] * 1e15
let aid_leak_fa = abs(aid_channel_fa) + abs(aid_junction_fa)
let sense_pa = abs(@n.xfree.xbias.xmsense.nsg13_hv_nmos[ids]) * 1e12
echo "iref_v = $&iref_v"
echo "ng_v = $&ng_v"
echo "kick_v = $&kick_v"
echo "isrc_na = $&isrc_na"
echo "isnk_na = $&isnk_na"
echo "op_spread_mv = $&op_spread_mv"
echo "op_spread_pa = $&op_spread_pa"
echo "aid_channel_fa = $&aid_channel_fa"
echo "aid_junction_fa = $&aid_junction_fa"
echo "aid_leak_fa = $&aid_leak_fa"
echo "sense_pa = $&sense_pa"

* FROM THE STARTING STATES
save v(xfree.iref) v(xlow.iref) v(xhigh.iref) v(xoff.iref) v(xkicked.iref)
+ v(xfree.xbias.ng) v(xlow.xbias.ng) v(xhigh.xbias.ng) v(xoff.xbias.ng) v(xkicked.xbias.ng)
+ v(xfree.xbias.kick) v(xlow.xbias.kick) v(xhigh.xbias.kick) v(xoff.xbias.kick) v(xkicked.xbias.kick)
+ v.xfree.visrc#branch v.xlow.visrc#branch v.xhigh.visrc#branch v.xoff.visrc#branch v.xkicked.visrc#branch
+ v.xfree.visnk#branch v.xlow.visnk#branch v.xhigh.visnk#branch v.xoff.visnk#branch v.xkicked.visnk#branch
tran 1u 1m 0 1u uic
let last = length(time) - 1
let end_iref = max(max(max(abs(v(xfree.iref)[last] - $iref_op), abs(v(xlow.iref)[last] - $iref_op)), abs(v(xhigh.iref)[last] - $iref_op)),
+ max(abs(v(xoff.iref)[last] - $iref_op), abs(v(xkicked.iref)[last] - $iref_op)))
let end_ng = max(max(max(abs(v(xfree.xbias.ng)[last] - $ng_op), abs(v(xlow.xbias.ng)[last] - $ng_op)), abs(v(xhigh.xbias.ng)[last] - $ng_op)),
+ max(abs(v(xoff.xbias.ng)[last] - $ng_op), abs(v(xkicked.xbias.ng)[last] - $ng_op)))
let end_kick = max(max(max(abs(v(xfree.xbias.kick)[last] - $kick_op), abs(v(xlow.xbias.kick)[last] - $kick_op)), abs(v(xhigh.xbias.kick)[last] - $kick_op)),
+ max(abs(v(xoff.xbias.kick)[last] - $kick_op), abs(v(xkicked.xbias.kick)[last] - $kick_op)))
let end_isrc = max(max(max(abs(i(v.xfree.visrc)[last] - $isrc_op), abs(i(v.xlow.visrc)[last] - $isrc_op)), abs(i(v.xhigh.visrc)[last] - $isrc_op)),
+ max(abs(i(v.xoff.visrc)[last] - $isrc_op), abs(i(v.xkicked.visrc)[last] - $isrc_op)))
let end_isnk = max(max(max(abs(i(v.xfree.visnk)[last] - $isnk_op), abs(i(v.xlow.visnk)[last] - $isnk_op)), abs(i(v.xhigh.visnk)[last] - $isnk_op)),
+ max(abs(i(v.xoff.visnk)[last] - $isnk_op), abs(i(v.xkicked.visnk)[last] - $isnk_op)))
let end_spread_mv = max(end_iref, max(end_ng, end_kick)) * 1e3
let end_spread_pa = max(end_isrc, end_isnk) * 1e12
echo "end_spread_mv = $&end_spread_mv"
echo "end_spread_pa = $&end_spread_pa"
.endc

.end
