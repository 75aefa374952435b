* Cutsail outnet: loss from the drains into the 100 ohm differential load at 2.45 GHz

.include src/cutsail.sp

* supply and return through the package
vsupply supply 0 {vdd}
lvdd supply vdd_pkg 0.5n
rvdd vdd_pkg vdd 0.1
lvss vss vss_pkg 0.5n
rvss vss_pkg 0 0.1

* outputs, 50 ohm each
voutp outp 0 dc 0 portnum 1 z0 50
voutn outn 0 dc 0 portnum 2 z0 50

* drains driven differentially, 1 mA into dp and out of dn
idp vss dp dc 0 ac 1m 0
idn vss dn dc 0 ac 1m 180

* the feed spiral of src/cutsail.sp
xlfeed dp dn ct vss coilct l={l_feed}
xdut dp dn ct outp outn vdd vss outnet

.control
ac lin 1 2.45e9 2.45e9

* power into the network at the drains against power into the two loads
let delivered = 0.5 * 1m * real(v(dp) - v(dn))
let loaded = (mag(v(outp))^2 + mag(v(outn))^2) / 100
let loss_db = real(10 * log10(delivered / loaded))
print loss_db
.endc

.end
