* Cutsail with its off-core input and output networks

.include coil.sp
.include cutsail_core.sp

.subckt cutsail inp inn outp outn vdd vss iref lg pd

* input match, 50 ohm per side up to the gate termination
xlinp inp gp coil l=10n
xlinn inn gn coil l=10n

xcore gp gn dp dn vdd vss iref lg pd cutsail_core

* output match, feed coils and series capacitors
xlfp feed dp coil l=4.3n
xlfn feed dn coil l=4.3n
xcop dp outp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcon dn outn sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Center-tap resistor, 34 ohm. It damps the common-mode loop through the package
* ground coil, which the differential signal does not see. At the 2 mA bias,
* 20 ohm left ff_cold at mu 1.07.
xrct1 vdd feed vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrct2 vdd feed vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrct3 vdd feed vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* 740 ohm from each output to ground keeps the output lossy far from the band
xrshp outp vss vss sky130_fd_pr__res_high_po w=1.41 l=2
xrshn outn vss vss sky130_fd_pr__res_high_po w=1.41 l=2
.ends cutsail
