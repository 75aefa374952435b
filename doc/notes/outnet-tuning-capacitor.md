# Drain tuning capacitor in outnet

The drain tuning capacitor was first drawn as two square halves of 7.35 x 7.35 um (112 fF each, 225 fF across the drains) on the axis under the output capacitors, and outnet failed DRC. A second try with halves of 13.75 x 3.9 um failed the same rules.

Cause: the kit wants 1.2 um between the bottom plates of two MIMs and from a bottom plate to other metal3 (capm.2b and capm.2b_a in KLayout's deck, 1.34 um in Magic's capm.11). Between the output capacitors' bottom plates and the vss pad there was no room for two square halves at that spacing.

Fix: the halves are wide and low, 17.7 x 3 um at first and 12.5 x 3 um (80 fF each) once the tank was retuned on the drawn cells, with 1.3 um gaps. Each side's metal4 spine then lies under its own output capacitor and rises straight into its top plate, which is the drain. DRC in KLayout and Magic, LVS and the LEF check pass (`signoff run signoff/outnet.toml --only drc,lvs,pex,lef`), and the cell grew only by the larger output capacitors, from 2,574 to 2,722 um2.
