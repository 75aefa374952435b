* Cutsail output network, the drawn part beside the feed coils

.subckt outnet dp dn ct outp outn vdd vss

* series capacitors, 0.89 pF, matched with the feed spiral to the 100 ohm load
xcop dp outp sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcon dn outn sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* Drain tuning, 110 fF across the drains in two halves in antiparallel. The
* 5.79 nH feed spiral alone is too small for the drains' capacitance. The tank
* sits a little above the band at tt, which holds the fast corners' gain, and
* so their angle at P1dB, under 255 degrees.
xcdp dp dn sky130_fd_pr__cap_mim_m3_1 w=12.5 l=2.0
xcdn dn dp sky130_fd_pr__cap_mim_m3_1 w=12.5 l=2.0

* 740 ohm from each output to ground keeps the output lossy far from the band
xrshp outp vss vss sky130_fd_pr__res_high_po w=1.41 l=2
xrshn outn vss vss sky130_fd_pr__res_high_po w=1.41 l=2

* Center-tap resistor, 34 ohm. It damps the common-mode loop through the package
* ground coil, which the differential signal does not see. At the 2 mA bias,
* 20 ohm left ff_cold at mu 1.07. The units are 0.51 um long for Magic's poly rule.
xrct1 vdd ct vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrct2 vdd ct vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrct3 vdd ct vss sky130_fd_pr__res_high_po w=5.73 l=0.51
.ends outnet
