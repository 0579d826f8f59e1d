# Diode loops

Three cascoded diode connections in the channel are local feedback loops. Each one senses its drain node with the gates of its own diode devices, and the current those devices return through their cascode closes the loop on the same node.

| loop | node | diode devices | cascode | also on the node |
|---|---|---|---|---|
| unit mirror | ndiode | MMI1 to MMI4 (PMOS stack) | MCI, gate at vpc | the selected injection device's drain, the output stack's gates |
| blind diode | nblind_diode | MBLIND1, MBLIND2 (PMOS stack) | MCBLIND, gate at vpc | the blind injection device, the gates of the two other mirror branches |
| reference leg | vbn | MNMIR1 (NMOS) over the triode stack | MNCAS, gate at vnc | the sink gates of every unit and 28 pF of line |

The column load's diode (nbl) is a plain diode-connected device with no cascode and was not analysed.

The benches integrate with Gear, because the trapezoidal rule gave about 20 nA of ringing in the net current at a 200 ns time step. The runs below show that the ringing comes from the integration method, not from these loops, so none of them needs damping.

## Loop gain

Each loop was broken at the gates of its diode devices, and the loop gain was taken with Tian's double injection: a 0 V source from the drain node to the gates, and a current source into the gates, driven in turn by two AC runs. With Tv = -v(drain)/v(gates) from the voltage run and Ti = i(source)/(1 - i(source)) from the current run, the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2). Both sources are zero at DC, so the operating point is that of the closed loop and the gate capacitance stays on the loop. The same formula gave the closed-form loop gain of an ideal loop (a transconductance with RC loads on both sides) to six digits.

The runs used the schematic netlists of the readout unit and the column reference, the bench levels (vinj 3.4 V, vpc 1.9 V below vdd, vnc 2.4 V, vsref 2.8 V), bol1 selected at its own bias of about 211 nA at tt, the reset switch closed, VSupp at 2.9 V sampled onto the hold node, 28 pF on vbn and 2 pF on col. The unit's loop was also run with a Norton offset that set bol1 at 140 and 260 nA.

| loop | corner | T at 1 Hz | unity gain | phase margin | gain margin |
|---|---|---|---|---|---|
| unit mirror, 211 nA | tt | 71.5 dB | 87 kHz | 83.2 deg | 25.5 dB at 1.26 MHz |
| | ss_cold | 71.3 dB | 92 kHz | 83.1 deg | 24.6 dB at 1.26 MHz |
| | ff_hot | 71.1 dB | 84 kHz | 83.2 deg | 25.4 dB at 1.19 MHz |
| unit mirror, 140 nA | tt / ss_cold / ff_hot | 69.4 to 69.8 dB | 72 to 77 kHz | 83.2 to 83.3 deg | 25.6 to 26.3 dB |
| unit mirror, 260 nA | tt / ss_cold / ff_hot | 72.0 to 72.3 dB | 91 to 100 kHz | 83.0 to 83.2 deg | 24.6 to 24.9 dB |
| blind diode | tt | 71.3 dB | 220 kHz | 84.9 deg | 25.1 dB at 4.47 MHz |
| | ss_cold | 71.1 dB | 231 kHz | 84.9 deg | 24.5 dB at 4.47 MHz |
| | ff_hot | 70.9 dB | 214 kHz | 85.0 deg | 25.1 dB at 4.22 MHz |
| reference leg | tt | 57.6 dB | 1.88 kHz | 90.1 deg | 63.3 dB at 9.4 MHz |
| | ss_cold | 65.1 dB | 2.08 kHz | 90.0 deg | 63.3 dB at 10.6 MHz |
| | ff_hot | 48.2 dB | 1.75 kHz | 90.2 deg | 63.4 dB at 8.9 MHz |

Each loop is an integrator on its node's capacitance up to its unity-gain frequency. The next phase comes from the cascode's source node and the distributed channel of the long stacks, more than a decade above. With 83 deg or more of margin, a step settles as a single pole, without overshoot.

## Select step

The same circuit was stepped from idle: sel1 rises at 10 us (10 ns edge through 500 Ohm) with the reset switch closed, and the current that the reset level's source takes from nint (mirror output minus sink) is followed for 100 us. Each run sets the method and its largest time step. The figures compare the current after the mirror has settled, and the reference is Gear at 2 ns.

| corner | run | peak to peak, 40 to 100 us | mean, 90 to 100 us | largest gap to the reference after 35 us |
|---|---|---|---|---|
| tt | Gear, 2 ns (reference) | 0.000 nA | 3.693 nA | |
| | trapezoidal, 2 ns | 0.001 nA | 3.693 nA | 0.000 nA |
| | trapezoidal, 20 ns | 5.9 nA | 3.690 nA | 1.4 nA |
| | trapezoidal, 200 ns | 47.5 nA | 3.292 nA | 22.4 nA |
| | trapezoidal, 1 us | 47.0 nA | 5.874 nA | 23.6 nA |
| | Gear, 200 ns | 0.000 nA | 3.693 nA | 0.000 nA |
| | Gear, 1 us | 0.000 nA | 3.693 nA | 0.002 nA |
| ss_cold | Gear, 2 ns (reference) | 0.000 nA | 3.208 nA | |
| | trapezoidal, 2 ns / 20 ns / 200 ns / 1 us | 0.000 / 2.6 / 3.8 / 15.2 nA | 3.208 / 3.205 / 3.171 / 3.163 nA | 0.000 / 1.1 / 1.9 / 7.6 nA |
| | Gear, 200 ns / 1 us | 0.000 / 0.000 nA | 3.208 / 3.208 nA | 0.000 / 0.003 nA |
| ff_hot | Gear, 2 ns (reference) | 0.000 nA | 3.979 nA | |
| | trapezoidal, 2 ns / 20 ns / 200 ns / 1 us | 0.001 / 5.4 / 42.8 / 63.4 nA | 3.979 / 3.977 / 4.415 / 6.181 nA | 0.001 / 1.5 / 20.3 / 31.5 nA |
| | Gear, 200 ns / 1 us | 0.000 / 0.000 nA | 3.979 / 3.979 nA | 0.000 / 0.002 nA |

In the reference run the current rises to its final value without overshoot, ndiode falls to its final value without undershoot, and the current is within 10 pA of its final value 22 us after select at all three corners. The trapezoidal rule at 2 ns gives the same waveform within 1 pA. At 20 ns and longer it rings, and the ringing changes sign at every time step in every run, so its period is two time steps whatever the step is. It does not decay over the 60 us shown, and it also moves the mean current by up to 2.2 nA.

The trapezoidal run at 200 ns at tt shows where it sits. Every node of the selected branch alternates: the injection drain between the injection and select devices by 10.9 mV peak to peak, the bolometer node by 0.69 mV, ndiode by 88 uV and nint by 0.24 uV. These are the nodes whose time constants are nanoseconds or less, far below the step, which the trapezoidal rule does not damp. On ndiode, 88 uV moves the mirror output by about 0.1 nA. The 47 nA in the reset level's current cannot be charge on C_INT either, because 0.24 uV on 3.3 pF every 200 ns is 4 pA. It is the trapezoidal rule's capacitor current, which alternates while the voltage stands still.

## Conclusion

The ringing is numerical. Every loop has a phase margin of 83 deg or more at every corner, the converged step response has no overshoot, and the ringing follows the time step rather than any time constant of the circuit. None of the loops needs a damping device. Gear at 200 ns and at 1 us agrees with the 2 ns reference within 3 pA once the mirror has settled, so the benches keep Gear.

These runs were scratch decks outside the repository, in plain ngspice with signoff's model header for each corner, on the working tree on top of commit 9346d3e (the sink legs later committed as f204838), with the schematic netlists of the readout unit and the column reference with the sink leg of one W=4 L=20 mirror device over six triode devices. No extracted layout was simulated. vnc has since moved from 2.4 V to 2.2 V, which moves the reference leg's cascode node, and the loops were not run again at that level.
