# Electromigration frequency limits at typ_1p2V_3p3V_25C

Written by `padrate write` from the stored events and the limits of reports/em_limits.md. A conductor is a cut of that report. A pin's own cut carries the pin's measured current, and an inner cut the paths that cross it, each taken on its own pin. The charge of both events of a cycle is added on every conductor (absolute charge on signal pins and the pad net, net charge on supply pins) before it is set against the conductor's limit scaled by Black's factor. The cycle's limit is the least over the conductors, and Liberty's em_max_toggle_rate is twice it in toggles per ns, here at 105 C.

Worst error of linear interpolation at the midpoint of every written interval, against the limit evaluated there: 0.494 percent, against 1.

## sg13g2_IOPadOut30mA

| conductor | limit at the reference temperature (mA) | measurement | carries |
|---|---|---|---|
| iovdd clamp rail: between the rail and the transistors (Contact) | 91.2 | average | charge, short_circuit_rise, short_circuit_fall |
| iovdd clamp rail: between the rail and the transistors (Via1) | 96 | average | charge, short_circuit_rise, short_circuit_fall |
| iovdd clamp rail: between the rail and the transistors (Via2) | 150.4 | average | charge, short_circuit_rise, short_circuit_fall |
| iovdd pin: rail at the cell edge, fed from one side (Metal3+Metal4+Metal5+TopMetal1+TopMetal2) | 895.5 | average | the iovdd pin's current |
| pad, PMOS side: between the pin and the transistors (Contact) | 91.2 | absolute_average | charge, short_circuit_rise, short_circuit_fall |
| pad, PMOS side: between the pin and the transistors (Via1) | 192 | absolute_average | charge, short_circuit_rise, short_circuit_fall |
| pad, PMOS side: between the pin and the transistors (Via2) | 343.2 | absolute_average | charge, discharge |
| pad, PMOS side: between the pin and the transistors (Via3) | 28 | absolute_average | charge, discharge |
| pad, PMOS side: between the pin and the transistors (Via4) | 28 | absolute_average | charge, discharge |
| pad, PMOS side: between the pin and the transistors (TopVia1) | 49 | absolute_average | charge, discharge |
| pad, PMOS side: between the pin and the transistors (TopVia2) | 350 | absolute_average | charge, discharge |
| pad, PMOS side: line at y = 35.430 um across 8 straps (Metal2) | 9.76 | absolute_average | charge, short_circuit_rise, short_circuit_fall |
| pad pin: pin line at y = 1.500 um (Metal2+Metal3+Metal4+Metal5+TopMetal1+TopMetal2) | 2730 | absolute_average | the pad pin's current |
| pad, NMOS side: between the pin and the transistors (Contact) | 31.2 | absolute_average | discharge, short_circuit_rise, short_circuit_fall |
| pad, NMOS side: between the pin and the transistors (Via1) | 70.4 | absolute_average | discharge, short_circuit_rise, short_circuit_fall |
| pad, NMOS side: line at y = 5.875 um across 8 straps (Metal2) | 9.76 | absolute_average | charge, discharge |
| iovss clamp rail: between the rail and the transistors (Contact) | 31.2 | average | discharge, short_circuit_rise, short_circuit_fall |
| iovss clamp rail: between the rail and the transistors (Via1) | 35.2 | average | discharge, short_circuit_rise, short_circuit_fall |
| iovss clamp rail: between the rail and the transistors (Via2) | 76.8 | average | discharge, short_circuit_rise, short_circuit_fall |
| iovss pin: rail at the cell edge, fed from one side (Metal3+Metal4+Metal5+TopMetal1+TopMetal2) | 1144 | average | the iovss pin's current |
| pad between the clamps: line at y = 40.505 um across 8 straps (Metal2) | 9.76 | absolute_average | charge, short_circuit_rise, short_circuit_fall |
| iovdd level-shifter rail: between the rail and the transistors (Contact) | 7.2 | average | gate_drive |
| iovdd level-shifter rail: between the rail and the transistors (Via1) | 0.8 | average | gate_drive |
| iovdd level-shifter rail: between the rail and the transistors (Via2) | 0.8 | average | gate_drive |
| iovdd level-shifter rail: 1 strap below the rail, each between its cuts (Metal2) | 1.22 | average | gate_drive |
| vss: between the rail and the transistors (Contact) | 10.2 | average | gate_drive |
| vss: between the rail and the transistors (Via1) | 6.4 | average | gate_drive |
| vss: between the rail and the transistors (Via2) | 6.4 | average | gate_drive |
| vss pin: rail at the cell edge, fed from one side (Metal3+Metal4+Metal5+TopMetal1) | 373.6 | average | the vss pin's current |
| vdd: between the rail and the transistors (Contact) | 7.8 | average | core_supply |
| vdd: between the rail and the transistors (Via1) | 6.4 | average | core_supply |
| vdd: between the rail and the transistors (Via2) | 6.4 | average | core_supply |
| vdd pin: rail at the cell edge, fed from one side (Metal3+Metal4+Metal5+TopMetal1) | 373.6 | average | the vdd pin's current |

Cycle (01 c2p -> 01 pad -> 10 c2p -> 10 pad) at 105 C:

| slew (ns) | load (pF) | cycle limit (MHz) | toggles per ns | binding conductor |
|---|---|---|---|---|
| 0.02 | 2 | 299 | 0.598 | iovdd level-shifter rail: between the rail and the transistors (Via1) |
| 0.02 | 2.632 | 299 | 0.598 | iovdd level-shifter rail: between the rail and the transistors (Via1) |
| 0.02759 | 2 | 299 | 0.5981 | iovdd level-shifter rail: between the rail and the transistors (Via1) |
| 0.02759 | 2.632 | 299 | 0.5981 | iovdd level-shifter rail: between the rail and the transistors (Via1) |

## sg13g2_IOPadOut4mA

| conductor | limit at the reference temperature (mA) | measurement | carries |
|---|---|---|---|
| iovdd clamp rail: between the rail and the transistors (Contact) | 22.8 | average | charge, short_circuit_rise, short_circuit_fall |
| iovdd clamp rail: between the rail and the transistors (Via1) | 24 | average | charge, short_circuit_rise, short_circuit_fall |
| iovdd clamp rail: between the rail and the transistors (Via2) | 37.6 | average | charge, short_circuit_rise, short_circuit_fall |
| iovdd pin: rail at the cell edge, fed from one side (Metal3+Metal4+Metal5+TopMetal1+TopMetal2) | 895.5 | average | the iovdd pin's current |
| pad, PMOS side: between the pin and the transistors (Contact) | 11.4 | absolute_average | charge, short_circuit_rise, short_circuit_fall |
| pad, PMOS side: between the pin and the transistors (Via1) | 24 | absolute_average | charge, short_circuit_rise, short_circuit_fall |
| pad, PMOS side: between the pin and the transistors (Via2) | 343.2 | absolute_average | charge, discharge |
| pad, PMOS side: between the pin and the transistors (Via3) | 28 | absolute_average | charge, discharge |
| pad, PMOS side: between the pin and the transistors (Via4) | 28 | absolute_average | charge, discharge |
| pad, PMOS side: between the pin and the transistors (TopVia1) | 49 | absolute_average | charge, discharge |
| pad, PMOS side: between the pin and the transistors (TopVia2) | 350 | absolute_average | charge, discharge |
| pad, PMOS side: line at y = 64.475 um across 1 strap (Metal2) | 1.22 | absolute_average | charge, short_circuit_rise, short_circuit_fall |
| pad pin: pin line at y = 1.500 um (Metal2+Metal3+Metal4+Metal5+TopMetal1+TopMetal2) | 2730 | absolute_average | the pad pin's current |
| pad, NMOS side: between the pin and the transistors (Contact) | 3.9 | absolute_average | discharge, short_circuit_rise, short_circuit_fall |
| pad, NMOS side: between the pin and the transistors (Via1) | 8.8 | absolute_average | discharge, short_circuit_rise, short_circuit_fall |
| pad, NMOS side: line at y = 5.875 um across 2 straps (Metal2) | 21.78 | absolute_average | charge, discharge |
| iovss clamp rail: between the rail and the transistors (Contact) | 7.8 | average | discharge, short_circuit_rise, short_circuit_fall |
| iovss clamp rail: between the rail and the transistors (Via1) | 8.8 | average | discharge, short_circuit_rise, short_circuit_fall |
| iovss clamp rail: between the rail and the transistors (Via2) | 19.2 | average | discharge, short_circuit_rise, short_circuit_fall |
| iovss pin: rail at the cell edge, fed from one side (Metal3+Metal4+Metal5+TopMetal1+TopMetal2) | 1144 | average | the iovss pin's current |
| iovdd level-shifter rail: between the rail and the transistors (Contact) | 7.2 | average | gate_drive |
| iovdd level-shifter rail: between the rail and the transistors (Via1) | 0.8 | average | gate_drive |
| iovdd level-shifter rail: between the rail and the transistors (Via2) | 0.8 | average | gate_drive |
| iovdd level-shifter rail: 1 strap below the rail, each between its cuts (Metal2) | 1.22 | average | gate_drive |
| vss: between the rail and the transistors (Contact) | 10.2 | average | gate_drive |
| vss: between the rail and the transistors (Via1) | 6.4 | average | gate_drive |
| vss: between the rail and the transistors (Via2) | 6.4 | average | gate_drive |
| vss pin: rail at the cell edge, fed from one side (Metal3+Metal4+Metal5+TopMetal1) | 373.6 | average | the vss pin's current |
| vdd: between the rail and the transistors (Contact) | 7.8 | average | core_supply |
| vdd: between the rail and the transistors (Via1) | 6.4 | average | core_supply |
| vdd: between the rail and the transistors (Via2) | 6.4 | average | core_supply |
| vdd pin: rail at the cell edge, fed from one side (Metal3+Metal4+Metal5+TopMetal1) | 373.6 | average | the vdd pin's current |

Cycle (01 c2p -> 01 pad -> 10 c2p -> 10 pad) at 105 C:

| slew (ns) | load (pF) | cycle limit (MHz) | toggles per ns | binding conductor |
|---|---|---|---|---|
| 0.02 | 1 | 291.7 | 0.5834 | pad, PMOS side: line at y = 64.475 um across 1 strap (Metal2) |
| 0.02 | 1.26 | 242.3 | 0.4846 | pad, PMOS side: line at y = 64.475 um across 1 strap (Metal2) |
| 0.02759 | 1 | 291.7 | 0.5834 | pad, PMOS side: line at y = 64.475 um across 1 strap (Metal2) |
| 0.02759 | 1.26 | 242.3 | 0.4847 | pad, PMOS side: line at y = 64.475 um across 1 strap (Metal2) |

## sg13g2_IOPadTriOut16mA

| conductor | limit at the reference temperature (mA) | measurement | carries |
|---|---|---|---|
| iovdd clamp rail: between the rail and the transistors (Contact) | 57 | average | charge, short_circuit_rise, short_circuit_fall |
| iovdd clamp rail: between the rail and the transistors (Via1) | 60 | average | charge, short_circuit_rise, short_circuit_fall |
| iovdd clamp rail: between the rail and the transistors (Via2) | 94 | average | charge, short_circuit_rise, short_circuit_fall |
| iovdd pin: rail at the cell edge, fed from one side (Metal3+Metal4+Metal5+TopMetal1+TopMetal2) | 895.5 | average | the iovdd pin's current |
| pad, PMOS side: between the pin and the transistors (Contact) | 45.6 | absolute_average | charge, short_circuit_rise, short_circuit_fall |
| pad, PMOS side: between the pin and the transistors (Via1) | 96 | absolute_average | charge, short_circuit_rise, short_circuit_fall |
| pad, PMOS side: between the pin and the transistors (Via2) | 343.2 | absolute_average | charge, discharge |
| pad, PMOS side: between the pin and the transistors (Via3) | 28 | absolute_average | charge, discharge |
| pad, PMOS side: between the pin and the transistors (Via4) | 28 | absolute_average | charge, discharge |
| pad, PMOS side: between the pin and the transistors (TopVia1) | 49 | absolute_average | charge, discharge |
| pad, PMOS side: between the pin and the transistors (TopVia2) | 350 | absolute_average | charge, discharge |
| pad, PMOS side: line at y = 64.475 um across 4 straps (Metal2) | 4.88 | absolute_average | charge, short_circuit_rise, short_circuit_fall |
| pad pin: pin line at y = 1.500 um (Metal2+Metal3+Metal4+Metal5+TopMetal1+TopMetal2) | 2730 | absolute_average | the pad pin's current |
| pad, NMOS side: between the pin and the transistors (Contact) | 15.6 | absolute_average | discharge, short_circuit_rise, short_circuit_fall |
| pad, NMOS side: between the pin and the transistors (Via1) | 35.2 | absolute_average | discharge, short_circuit_rise, short_circuit_fall |
| pad, NMOS side: line at y = 5.875 um across 5 straps (Metal2) | 16.38 | absolute_average | charge, discharge |
| iovss clamp rail: between the rail and the transistors (Contact) | 19.5 | average | discharge, short_circuit_rise, short_circuit_fall |
| iovss clamp rail: between the rail and the transistors (Via1) | 22 | average | discharge, short_circuit_rise, short_circuit_fall |
| iovss clamp rail: between the rail and the transistors (Via2) | 48 | average | discharge, short_circuit_rise, short_circuit_fall |
| iovss pin: rail at the cell edge, fed from one side (Metal3+Metal4+Metal5+TopMetal1+TopMetal2) | 1144 | average | the iovss pin's current |
| iovdd level-shifter rail: between the rail and the transistors (Contact) | 7.2 | average | gate_drive |
| iovdd level-shifter rail: between the rail and the transistors (Via1) | 0.8 | average | gate_drive |
| iovdd level-shifter rail: between the rail and the transistors (Via2) | 0.8 | average | gate_drive |
| iovdd level-shifter rail: 1 strap below the rail, each between its cuts (Metal2) | 1.22 | average | gate_drive |
| vss: between the rail and the transistors (Contact) | 10.2 | average | gate_drive |
| vss: between the rail and the transistors (Via1) | 6.4 | average | gate_drive |
| vss: between the rail and the transistors (Via2) | 6.4 | average | gate_drive |
| vss pin: rail at the cell edge, fed from one side (Metal3+Metal4+Metal5+TopMetal1) | 373.6 | average | the vss pin's current |
| vdd: between the rail and the transistors (Contact) | 7.8 | average | core_supply |
| vdd: between the rail and the transistors (Via1) | 6.4 | average | core_supply |
| vdd: between the rail and the transistors (Via2) | 6.4 | average | core_supply |
| vdd pin: rail at the cell edge, fed from one side (Metal3+Metal4+Metal5+TopMetal1) | 373.6 | average | the vdd pin's current |

Cycle ((01 c2p -> 01 pad -> 10 c2p -> 10 pad) && c2p_en) at 105 C:

| slew (ns) | load (pF) | cycle limit (MHz) | toggles per ns | binding conductor |
|---|---|---|---|---|
| 0.02 | 1 | 507.1 | 1.014 | iovdd level-shifter rail: between the rail and the transistors (Via1) |
| 0.02 | 1.26 | 507.1 | 1.014 | iovdd level-shifter rail: between the rail and the transistors (Via1) |
| 0.02349 | 1 | 507.1 | 1.014 | iovdd level-shifter rail: between the rail and the transistors (Via1) |
| 0.02349 | 1.26 | 507.1 | 1.014 | iovdd level-shifter rail: between the rail and the transistors (Via1) |
| 0.02759 | 1 | 507.1 | 1.014 | iovdd level-shifter rail: between the rail and the transistors (Via1) |
| 0.02759 | 1.26 | 507.1 | 1.014 | iovdd level-shifter rail: between the rail and the transistors (Via1) |

