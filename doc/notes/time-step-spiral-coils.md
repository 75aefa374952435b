# Large-signal readings and the time step, with the spiral coils

With the coils modelled as the kit's spirals, the model bench failed its settling test at ss_cold: the low-gain run at the linearity drive still rose by 0.12 dB between 30 and 60 ns. Run on to 200 ns, its output rose by 0.19 dB in all and settled after about 100 ns, while vbias rose by 3 mV. The current that lifts vbias comes out of the input devices' gates, through the gate bias resistors, and the models have no gate current (igcmod and igbmod are 0). We ran the same run at other time steps (tmax a 32nd, 64th, 128th and 256th of a period, trapezoidal):

| tmax | differential output fundamental at 120 ns (dB re 1 V) | vbias less iref at 120 ns (mV) |
|---|---|---|
| T/32 | -4.415 | -0.01 |
| T/64 | -4.236 | 1.98 |
| T/128 | -4.047 | 4.50 |
| T/256 | -3.866 | 6.95 |

Gear integration moved the figures the same way (-4.630, -4.402 and -4.118 dB at T/32, T/64 and T/128), and `.option bypass=0` changed nothing. The lin bench at tt (drawn design with 225 fF across the drains) reads the same pattern at the linearity drive in high gain: lin.pout_dbm 3.853, 3.871, 3.947 and 4.029 dBm at T/32, T/64, T/128 and T/256. The landed design with bare coils read 3.872, 3.900 and 3.912 dBm at T/64, T/128 and T/256, converging. With the coils' across-the-ends branch taken out (9.3 ohm with 103 fF, a time constant of 1 ps) the new design read 3.800 and 3.849 dBm at T/64 and T/256. The spectra of the gate, the drain and vbias show no tone but the carrier's harmonics at any of these steps.

So the stiff branch of the kit spiral's model makes the large-signal readings depend on the step, and a mean gate current appears that no device model holds and that grows as the step shrinks. We have not found its mechanism. Finer steps raise the output, so the T/64 readings of the project stay on the low side of the finer ones: every row is judged at T/64, the step of every bench, and the output rows are that much pessimistic. This is left open.

Fix for the bench: the low-gain run at the linearity drive runs 120 ns in the model bench at every corner, which its half-run settling test passes (0.034 dB at ss_cold), and the step stays T/64.
