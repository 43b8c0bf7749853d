# Electromigration current limits

Written by `padrate write` (and printed by `python3 -m padrate.limits`) from the kit's SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C), read with pdftotext, and from the pad cells of libs.ref/sg13g2_io/gds, extracted with the KLayout Python module. The method and the choice of cuts are described in doc/method.md, Electromigration limits. A path's limit is the least over the cuts of the conductors it crosses. A cut of vias or contacts counts the cuts of the net that join the transistors to the pin, a line cut adds the width rule of each strap it crosses. Limits are in mA of average current (absolute average on the pad pin). Every path's nets reach its transistors in the layout, so no path takes its limit from a stated input of spec/em.toml.

## Density limits

SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities: 11 years at 105 C.

| layer | name | value | unit | width (um) | citation |
|---|---|---|---|---|---|
| Metal1 | IMAXM1 | 0.36 | mA | 0.16 to 0.36 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, IMAXM1 |
| Metal1 | JMAXM1 | 1 | mA/um | above 0.36 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM1 |
| Metal2 | IMAXM2 | 0.6 | mA | 0.2 to 0.3 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, IMAXM2 |
| Metal2 | JMAXM2 | 2 | mA/um | above 0.3 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2 |
| Metal3 | IMAXM3 | 0.6 | mA | 0.2 to 0.3 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, IMAXM3 |
| Metal3 | JMAXM3 | 2 | mA/um | above 0.3 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM3 |
| Metal4 | IMAXM4 | 0.6 | mA | 0.2 to 0.3 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, IMAXM4 |
| Metal4 | JMAXM4 | 2 | mA/um | above 0.3 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM4 |
| Metal5 | IMAXM5 | 0.6 | mA | 0.2 to 0.3 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, IMAXM5 |
| Metal5 | JMAXM5 | 2 | mA/um | above 0.3 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM5 |
| TopMetal1 | JMAXM6 | 15 | mA/um | any | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM6 |
| TopMetal2 | JMAXM7 | 16 | mA/um | any | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM7 |
| Contact | JMAXCNT | 0.3 | mA/cut |  | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXCNT |
| Via1 | JMAXVIA1 | 0.4 | mA/cut |  | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXVIA1 |
| Via2 | JMAXVIA2 | 0.4 | mA/cut |  | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXVIA2 |
| Via3 | JMAXVIA3 | 0.4 | mA/cut |  | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXVIA3 |
| Via4 | JMAXVIA4 | 0.4 | mA/cut |  | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXVIA4 |
| TopVia1 | JMAXTVIA1 | 1.4 | mA/cut |  | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXTVIA1 |
| TopVia2 | JMAXTVIA2 | 10 | mA/cut |  | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXTVIA2 |

## Binding cut of each path

| cell | path | conductor | binding cut | layer | count or width | limit at 105 C (mA) | citation |
|---|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | charge | pad, PMOS side | line at y = 64.475 um across 1 strap | Metal2 | 0.61 um | 1.22 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2 |
| sg13g2_IOPadOut4mA | discharge | pad, NMOS side | between the pin and the transistors | Contact | 13 cuts | 3.9 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXCNT |
| sg13g2_IOPadOut4mA | short_circuit_rise | pad between the clamps | line at y = 64.475 um across 1 strap | Metal2 | 0.61 um | 1.22 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2 |
| sg13g2_IOPadOut4mA | short_circuit_fall | pad between the clamps | line at y = 64.475 um across 1 strap | Metal2 | 0.61 um | 1.22 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2 |
| sg13g2_IOPadOut4mA | gate_drive | iovdd level-shifter rail | between the rail and the transistors | Via1 | 2 cuts | 0.8 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXVIA1 |
| sg13g2_IOPadOut4mA | core_supply | vdd | between the rail and the transistors | Via1 | 16 cuts | 6.4 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXVIA1 |
| sg13g2_IOPadIn | p2c_stage | p2c | between the pin and the transistors | Via2 | 1 cut | 0.4 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXVIA2 |
| sg13g2_IOPadOut30mA | charge | pad, PMOS side | line at y = 35.430 um across 8 straps | Metal2 | 8 x 0.61 um = 4.88 um | 9.76 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2 |
| sg13g2_IOPadOut30mA | discharge | pad, NMOS side | line at y = 5.875 um across 8 straps | Metal2 | 8 x 0.61 um = 4.88 um | 9.76 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2 |
| sg13g2_IOPadOut30mA | short_circuit_rise | pad between the clamps | line at y = 40.505 um across 8 straps | Metal2 | 8 x 0.61 um = 4.88 um | 9.76 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2 |
| sg13g2_IOPadOut30mA | short_circuit_fall | pad between the clamps | line at y = 40.505 um across 8 straps | Metal2 | 8 x 0.61 um = 4.88 um | 9.76 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2 |
| sg13g2_IOPadOut30mA | gate_drive | iovdd level-shifter rail | between the rail and the transistors | Via1 | 2 cuts | 0.8 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXVIA1 |
| sg13g2_IOPadOut30mA | core_supply | vdd | between the rail and the transistors | Via1 | 16 cuts | 6.4 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXVIA1 |
| sg13g2_IOPadTriOut16mA | charge | pad, PMOS side | line at y = 64.475 um across 4 straps | Metal2 | 4 x 0.61 um = 2.44 um | 4.88 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2 |
| sg13g2_IOPadTriOut16mA | discharge | pad, NMOS side | between the pin and the transistors | Contact | 52 cuts | 15.6 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXCNT |
| sg13g2_IOPadTriOut16mA | short_circuit_rise | pad between the clamps | line at y = 64.475 um across 4 straps | Metal2 | 4 x 0.61 um = 2.44 um | 4.88 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2 |
| sg13g2_IOPadTriOut16mA | short_circuit_fall | pad between the clamps | line at y = 64.475 um across 4 straps | Metal2 | 4 x 0.61 um = 2.44 um | 4.88 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2 |
| sg13g2_IOPadTriOut16mA | gate_drive | iovdd level-shifter rail | between the rail and the transistors | Via1 | 2 cuts | 0.8 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXVIA1 |
| sg13g2_IOPadTriOut16mA | core_supply | vdd | between the rail and the transistors | Via1 | 16 cuts | 6.4 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXVIA1 |
| sg13g2_IOPadInOut30mA | charge | pad, PMOS side | line at y = 35.430 um across 8 straps | Metal2 | 8 x 0.61 um = 4.88 um | 9.76 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2 |
| sg13g2_IOPadInOut30mA | discharge | pad, NMOS side | line at y = 5.875 um across 8 straps | Metal2 | 8 x 0.61 um = 4.88 um | 9.76 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2 |
| sg13g2_IOPadInOut30mA | short_circuit_rise | pad between the clamps | line at y = 40.505 um across 8 straps | Metal2 | 8 x 0.61 um = 4.88 um | 9.76 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2 |
| sg13g2_IOPadInOut30mA | short_circuit_fall | pad between the clamps | line at y = 40.505 um across 8 straps | Metal2 | 8 x 0.61 um = 4.88 um | 9.76 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2 |
| sg13g2_IOPadInOut30mA | gate_drive | iovdd level-shifter rail | between the rail and the transistors | Via1 | 2 cuts | 0.8 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXVIA1 |
| sg13g2_IOPadInOut30mA | core_supply | vdd | between the rail and the transistors | Via1 | 16 cuts | 6.4 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXVIA1 |
| sg13g2_IOPadInOut30mA | p2c_stage | p2c | between the pin and the transistors | Via2 | 1 cut | 0.4 | SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXVIA2 |

## Temperature

The limits move with temperature by Black's equation, with an activation energy of 0.9 eV and a current exponent of 2 (spec/em.toml, stated because the kit gives none), about 105 C. Temperatures outside -40 to 125 C lie outside the device models' stated range and are marked extrapolated.

| temperature (C) | factor on the limit |
|---|---|
| -40 | 5369 |
| 0 | 202 |
| 25 | 40.66 |
| 85 | 2.162 |
| 105 | 1 |
| 125 | 0.4997 |
| 150 (extrapolated) | 0.2303 |

## Every cut

### sg13g2_IOPadOut4mA

| conductor | cut | layer | count or width | limit (mA) |
|---|---|---|---|---|
| iovdd clamp rail | between the rail and the transistors | Contact | 76 cuts | 22.8 |
| iovdd clamp rail | between the rail and the transistors | Via1 | 60 cuts | 24 |
| iovdd clamp rail | between the rail and the transistors | Via2 | 94 cuts | 37.6 |
| iovdd clamp rail | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 25.5 + 25.5 + 25.5 + 25.5 + 22.5 um | 895.5 |
| pad, PMOS side | between the pin and the transistors | Contact | 38 cuts | 11.4 |
| pad, PMOS side | between the pin and the transistors | Via1 | 60 cuts | 24 |
| pad, PMOS side | between the pin and the transistors | Via2 | 858 cuts | 343.2 |
| pad, PMOS side | between the pin and the transistors | Via3 | 70 cuts | 28 |
| pad, PMOS side | between the pin and the transistors | Via4 | 70 cuts | 28 |
| pad, PMOS side | between the pin and the transistors | TopVia1 | 35 cuts | 49 |
| pad, PMOS side | between the pin and the transistors | TopVia2 | 35 cuts | 350 |
| pad, PMOS side | line at y = 64.475 um across 1 strap | Metal2 | 0.61 um | 1.22 |
| pad, PMOS side | pin line at y = 1.500 um | Metal2+Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 6 x 70 um = 420 um | 2730 |
| pad, NMOS side | between the pin and the transistors | Contact | 13 cuts | 3.9 |
| pad, NMOS side | between the pin and the transistors | Via1 | 22 cuts | 8.8 |
| pad, NMOS side | between the pin and the transistors | Via2 | 858 cuts | 343.2 |
| pad, NMOS side | between the pin and the transistors | Via3 | 70 cuts | 28 |
| pad, NMOS side | between the pin and the transistors | Via4 | 70 cuts | 28 |
| pad, NMOS side | between the pin and the transistors | TopVia1 | 35 cuts | 49 |
| pad, NMOS side | between the pin and the transistors | TopVia2 | 35 cuts | 350 |
| pad, NMOS side | line at y = 5.875 um across 2 straps | Metal2 | 0.61 + 10.28 um | 21.78 |
| pad, NMOS side | pin line at y = 1.500 um | Metal2+Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 6 x 70 um = 420 um | 2730 |
| iovss clamp rail | between the rail and the transistors | Contact | 26 cuts | 7.8 |
| iovss clamp rail | between the rail and the transistors | Via1 | 22 cuts | 8.8 |
| iovss clamp rail | between the rail and the transistors | Via2 | 48 cuts | 19.2 |
| iovss clamp rail | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 25.5 + 8 + 25.5 + 8 + 25.5 + 8 + 25.5 + 8 + 22.5 + 5 um | 1144 |
| pad between the clamps | PMOS drains to Metal2 | Contact | 38 cuts | 11.4 |
| pad between the clamps | PMOS drains to Metal2 | Via1 | 60 cuts | 24 |
| pad between the clamps | NMOS drains to Metal2 | Contact | 13 cuts | 3.9 |
| pad between the clamps | NMOS drains to Metal2 | Via1 | 22 cuts | 8.8 |
| pad between the clamps | line at y = 64.475 um across 1 strap | Metal2 | 0.61 um | 1.22 |
| iovdd level-shifter rail | between the rail and the transistors | Contact | 24 cuts | 7.2 |
| iovdd level-shifter rail | between the rail and the transistors | Via1 | 2 cuts | 0.8 |
| iovdd level-shifter rail | between the rail and the transistors | Via2 | 2 cuts | 0.8 |
| iovdd level-shifter rail | 1 strap below the rail, each between its cuts | Metal2 | 0.61 um | 1.22 |
| iovdd level-shifter rail | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 25.5 + 25.5 + 25.5 + 25.5 + 22.5 um | 895.5 |
| vss | between the rail and the transistors | Contact | 34 cuts | 10.2 |
| vss | between the rail and the transistors | Via1 | 16 cuts | 6.4 |
| vss | between the rail and the transistors | Via2 | 16 cuts | 6.4 |
| vss | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1 | 18 + 15.8 + 18 + 18 um | 373.6 |
| vdd | between the rail and the transistors | Contact | 26 cuts | 7.8 |
| vdd | between the rail and the transistors | Via1 | 16 cuts | 6.4 |
| vdd | between the rail and the transistors | Via2 | 16 cuts | 6.4 |
| vdd | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1 | 18 + 15.8 + 18 + 18 um | 373.6 |

### sg13g2_IOPadIn

| conductor | cut | layer | count or width | limit (mA) |
|---|---|---|---|---|
| vdd | between the rail and the transistors | Contact | 27 cuts | 8.1 |
| vdd | between the rail and the transistors | Via1 | 16 cuts | 6.4 |
| vdd | between the rail and the transistors | Via2 | 16 cuts | 6.4 |
| vdd | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1 | 18 + 15.8 + 18 + 18 um | 373.6 |
| vss | between the rail and the transistors | Contact | 15 cuts | 4.5 |
| vss | between the rail and the transistors | Via1 | 16 cuts | 6.4 |
| vss | between the rail and the transistors | Via2 | 16 cuts | 6.4 |
| vss | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1 | 18 + 15.8 + 18 + 18 um | 373.6 |
| p2c | between the pin and the transistors | Contact | 22 cuts | 6.6 |
| p2c | between the pin and the transistors | Via1 | 21 cuts | 8.4 |
| p2c | between the pin and the transistors | Via2 | 1 cut | 0.4 |
| p2c | line at y = 162.048 um across 2 straps | Metal1+Metal2 | 0.21 + 0.29 um | 0.96 |
| p2c | pin line at y = 179.855 um | Metal2+Metal3 | 2 x 0.5 um = 1 um | 2 |

### sg13g2_IOPadOut30mA

| conductor | cut | layer | count or width | limit (mA) |
|---|---|---|---|---|
| iovdd clamp rail | between the rail and the transistors | Contact | 304 cuts | 91.2 |
| iovdd clamp rail | between the rail and the transistors | Via1 | 240 cuts | 96 |
| iovdd clamp rail | between the rail and the transistors | Via2 | 376 cuts | 150.4 |
| iovdd clamp rail | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 25.5 + 25.5 + 25.5 + 25.5 + 22.5 um | 895.5 |
| pad, PMOS side | between the pin and the transistors | Contact | 304 cuts | 91.2 |
| pad, PMOS side | between the pin and the transistors | Via1 | 480 cuts | 192 |
| pad, PMOS side | between the pin and the transistors | Via2 | 858 cuts | 343.2 |
| pad, PMOS side | between the pin and the transistors | Via3 | 70 cuts | 28 |
| pad, PMOS side | between the pin and the transistors | Via4 | 70 cuts | 28 |
| pad, PMOS side | between the pin and the transistors | TopVia1 | 35 cuts | 49 |
| pad, PMOS side | between the pin and the transistors | TopVia2 | 35 cuts | 350 |
| pad, PMOS side | line at y = 35.430 um across 8 straps | Metal2 | 8 x 0.61 um = 4.88 um | 9.76 |
| pad, PMOS side | pin line at y = 1.500 um | Metal2+Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 6 x 70 um = 420 um | 2730 |
| pad, NMOS side | between the pin and the transistors | Contact | 104 cuts | 31.2 |
| pad, NMOS side | between the pin and the transistors | Via1 | 176 cuts | 70.4 |
| pad, NMOS side | between the pin and the transistors | Via2 | 858 cuts | 343.2 |
| pad, NMOS side | between the pin and the transistors | Via3 | 70 cuts | 28 |
| pad, NMOS side | between the pin and the transistors | Via4 | 70 cuts | 28 |
| pad, NMOS side | between the pin and the transistors | TopVia1 | 35 cuts | 49 |
| pad, NMOS side | between the pin and the transistors | TopVia2 | 35 cuts | 350 |
| pad, NMOS side | line at y = 5.875 um across 8 straps | Metal2 | 8 x 0.61 um = 4.88 um | 9.76 |
| pad, NMOS side | pin line at y = 1.500 um | Metal2+Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 6 x 70 um = 420 um | 2730 |
| iovss clamp rail | between the rail and the transistors | Contact | 104 cuts | 31.2 |
| iovss clamp rail | between the rail and the transistors | Via1 | 88 cuts | 35.2 |
| iovss clamp rail | between the rail and the transistors | Via2 | 192 cuts | 76.8 |
| iovss clamp rail | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 25.5 + 8 + 25.5 + 8 + 25.5 + 8 + 25.5 + 8 + 22.5 + 5 um | 1144 |
| pad between the clamps | PMOS drains to Metal2 | Contact | 304 cuts | 91.2 |
| pad between the clamps | PMOS drains to Metal2 | Via1 | 480 cuts | 192 |
| pad between the clamps | NMOS drains to Metal2 | Contact | 104 cuts | 31.2 |
| pad between the clamps | NMOS drains to Metal2 | Via1 | 176 cuts | 70.4 |
| pad between the clamps | line at y = 40.505 um across 8 straps | Metal2 | 8 x 0.61 um = 4.88 um | 9.76 |
| iovdd level-shifter rail | between the rail and the transistors | Contact | 24 cuts | 7.2 |
| iovdd level-shifter rail | between the rail and the transistors | Via1 | 2 cuts | 0.8 |
| iovdd level-shifter rail | between the rail and the transistors | Via2 | 2 cuts | 0.8 |
| iovdd level-shifter rail | 1 strap below the rail, each between its cuts | Metal2 | 0.61 um | 1.22 |
| iovdd level-shifter rail | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 25.5 + 25.5 + 25.5 + 25.5 + 22.5 um | 895.5 |
| vss | between the rail and the transistors | Contact | 34 cuts | 10.2 |
| vss | between the rail and the transistors | Via1 | 16 cuts | 6.4 |
| vss | between the rail and the transistors | Via2 | 16 cuts | 6.4 |
| vss | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1 | 18 + 15.8 + 18 + 18 um | 373.6 |
| vdd | between the rail and the transistors | Contact | 26 cuts | 7.8 |
| vdd | between the rail and the transistors | Via1 | 16 cuts | 6.4 |
| vdd | between the rail and the transistors | Via2 | 16 cuts | 6.4 |
| vdd | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1 | 18 + 15.8 + 18 + 18 um | 373.6 |

### sg13g2_IOPadTriOut16mA

| conductor | cut | layer | count or width | limit (mA) |
|---|---|---|---|---|
| iovdd clamp rail | between the rail and the transistors | Contact | 190 cuts | 57 |
| iovdd clamp rail | between the rail and the transistors | Via1 | 150 cuts | 60 |
| iovdd clamp rail | between the rail and the transistors | Via2 | 235 cuts | 94 |
| iovdd clamp rail | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 25.5 + 25.5 + 25.5 + 25.5 + 22.5 um | 895.5 |
| pad, PMOS side | between the pin and the transistors | Contact | 152 cuts | 45.6 |
| pad, PMOS side | between the pin and the transistors | Via1 | 240 cuts | 96 |
| pad, PMOS side | between the pin and the transistors | Via2 | 858 cuts | 343.2 |
| pad, PMOS side | between the pin and the transistors | Via3 | 70 cuts | 28 |
| pad, PMOS side | between the pin and the transistors | Via4 | 70 cuts | 28 |
| pad, PMOS side | between the pin and the transistors | TopVia1 | 35 cuts | 49 |
| pad, PMOS side | between the pin and the transistors | TopVia2 | 35 cuts | 350 |
| pad, PMOS side | line at y = 64.475 um across 4 straps | Metal2 | 4 x 0.61 um = 2.44 um | 4.88 |
| pad, PMOS side | pin line at y = 1.500 um | Metal2+Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 6 x 70 um = 420 um | 2730 |
| pad, NMOS side | between the pin and the transistors | Contact | 52 cuts | 15.6 |
| pad, NMOS side | between the pin and the transistors | Via1 | 88 cuts | 35.2 |
| pad, NMOS side | between the pin and the transistors | Via2 | 858 cuts | 343.2 |
| pad, NMOS side | between the pin and the transistors | Via3 | 70 cuts | 28 |
| pad, NMOS side | between the pin and the transistors | Via4 | 70 cuts | 28 |
| pad, NMOS side | between the pin and the transistors | TopVia1 | 35 cuts | 49 |
| pad, NMOS side | between the pin and the transistors | TopVia2 | 35 cuts | 350 |
| pad, NMOS side | line at y = 5.875 um across 5 straps | Metal2 | 0.61 + 0.61 + 0.61 + 0.61 + 5.75 um | 16.38 |
| pad, NMOS side | pin line at y = 1.500 um | Metal2+Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 6 x 70 um = 420 um | 2730 |
| iovss clamp rail | between the rail and the transistors | Contact | 65 cuts | 19.5 |
| iovss clamp rail | between the rail and the transistors | Via1 | 55 cuts | 22 |
| iovss clamp rail | between the rail and the transistors | Via2 | 120 cuts | 48 |
| iovss clamp rail | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 25.5 + 8 + 25.5 + 8 + 25.5 + 8 + 25.5 + 8 + 22.5 + 5 um | 1144 |
| pad between the clamps | PMOS drains to Metal2 | Contact | 152 cuts | 45.6 |
| pad between the clamps | PMOS drains to Metal2 | Via1 | 240 cuts | 96 |
| pad between the clamps | NMOS drains to Metal2 | Contact | 52 cuts | 15.6 |
| pad between the clamps | NMOS drains to Metal2 | Via1 | 88 cuts | 35.2 |
| pad between the clamps | line at y = 64.475 um across 4 straps | Metal2 | 4 x 0.61 um = 2.44 um | 4.88 |
| iovdd level-shifter rail | between the rail and the transistors | Contact | 24 cuts | 7.2 |
| iovdd level-shifter rail | between the rail and the transistors | Via1 | 2 cuts | 0.8 |
| iovdd level-shifter rail | between the rail and the transistors | Via2 | 2 cuts | 0.8 |
| iovdd level-shifter rail | 1 strap below the rail, each between its cuts | Metal2 | 0.61 um | 1.22 |
| iovdd level-shifter rail | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 25.5 + 25.5 + 25.5 + 25.5 + 22.5 um | 895.5 |
| vss | between the rail and the transistors | Contact | 34 cuts | 10.2 |
| vss | between the rail and the transistors | Via1 | 16 cuts | 6.4 |
| vss | between the rail and the transistors | Via2 | 16 cuts | 6.4 |
| vss | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1 | 18 + 15.8 + 18 + 18 um | 373.6 |
| vdd | between the rail and the transistors | Contact | 26 cuts | 7.8 |
| vdd | between the rail and the transistors | Via1 | 16 cuts | 6.4 |
| vdd | between the rail and the transistors | Via2 | 16 cuts | 6.4 |
| vdd | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1 | 18 + 15.8 + 18 + 18 um | 373.6 |

### sg13g2_IOPadInOut30mA

| conductor | cut | layer | count or width | limit (mA) |
|---|---|---|---|---|
| iovdd clamp rail | between the rail and the transistors | Contact | 304 cuts | 91.2 |
| iovdd clamp rail | between the rail and the transistors | Via1 | 240 cuts | 96 |
| iovdd clamp rail | between the rail and the transistors | Via2 | 376 cuts | 150.4 |
| iovdd clamp rail | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 25.5 + 25.5 + 25.5 + 25.5 + 22.5 um | 895.5 |
| pad, PMOS side | between the pin and the transistors | Contact | 304 cuts | 91.2 |
| pad, PMOS side | between the pin and the transistors | Via1 | 480 cuts | 192 |
| pad, PMOS side | between the pin and the transistors | Via2 | 858 cuts | 343.2 |
| pad, PMOS side | between the pin and the transistors | Via3 | 70 cuts | 28 |
| pad, PMOS side | between the pin and the transistors | Via4 | 70 cuts | 28 |
| pad, PMOS side | between the pin and the transistors | TopVia1 | 35 cuts | 49 |
| pad, PMOS side | between the pin and the transistors | TopVia2 | 35 cuts | 350 |
| pad, PMOS side | line at y = 35.430 um across 8 straps | Metal2 | 8 x 0.61 um = 4.88 um | 9.76 |
| pad, PMOS side | pin line at y = 1.500 um | Metal2+Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 6 x 70 um = 420 um | 2730 |
| pad, NMOS side | between the pin and the transistors | Contact | 104 cuts | 31.2 |
| pad, NMOS side | between the pin and the transistors | Via1 | 176 cuts | 70.4 |
| pad, NMOS side | between the pin and the transistors | Via2 | 858 cuts | 343.2 |
| pad, NMOS side | between the pin and the transistors | Via3 | 70 cuts | 28 |
| pad, NMOS side | between the pin and the transistors | Via4 | 70 cuts | 28 |
| pad, NMOS side | between the pin and the transistors | TopVia1 | 35 cuts | 49 |
| pad, NMOS side | between the pin and the transistors | TopVia2 | 35 cuts | 350 |
| pad, NMOS side | line at y = 5.875 um across 8 straps | Metal2 | 8 x 0.61 um = 4.88 um | 9.76 |
| pad, NMOS side | pin line at y = 1.500 um | Metal2+Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 6 x 70 um = 420 um | 2730 |
| iovss clamp rail | between the rail and the transistors | Contact | 104 cuts | 31.2 |
| iovss clamp rail | between the rail and the transistors | Via1 | 88 cuts | 35.2 |
| iovss clamp rail | between the rail and the transistors | Via2 | 192 cuts | 76.8 |
| iovss clamp rail | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 25.5 + 8 + 25.5 + 8 + 25.5 + 8 + 25.5 + 8 + 22.5 + 5 um | 1144 |
| pad between the clamps | PMOS drains to Metal2 | Contact | 304 cuts | 91.2 |
| pad between the clamps | PMOS drains to Metal2 | Via1 | 480 cuts | 192 |
| pad between the clamps | NMOS drains to Metal2 | Contact | 104 cuts | 31.2 |
| pad between the clamps | NMOS drains to Metal2 | Via1 | 176 cuts | 70.4 |
| pad between the clamps | line at y = 40.505 um across 8 straps | Metal2 | 8 x 0.61 um = 4.88 um | 9.76 |
| iovdd level-shifter rail | between the rail and the transistors | Contact | 24 cuts | 7.2 |
| iovdd level-shifter rail | between the rail and the transistors | Via1 | 2 cuts | 0.8 |
| iovdd level-shifter rail | between the rail and the transistors | Via2 | 2 cuts | 0.8 |
| iovdd level-shifter rail | 1 strap below the rail, each between its cuts | Metal2 | 0.61 um | 1.22 |
| iovdd level-shifter rail | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1+TopMetal2 | 25.5 + 25.5 + 25.5 + 25.5 + 22.5 um | 895.5 |
| vss | between the rail and the transistors | Contact | 49 cuts | 14.7 |
| vss | between the rail and the transistors | Via1 | 16 cuts | 6.4 |
| vss | between the rail and the transistors | Via2 | 16 cuts | 6.4 |
| vss | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1 | 18 + 15.8 + 18 + 18 um | 373.6 |
| vdd | between the rail and the transistors | Contact | 53 cuts | 15.9 |
| vdd | between the rail and the transistors | Via1 | 16 cuts | 6.4 |
| vdd | between the rail and the transistors | Via2 | 16 cuts | 6.4 |
| vdd | rail at the cell edge, fed from one side | Metal3+Metal4+Metal5+TopMetal1 | 18 + 15.8 + 18 + 18 um | 373.6 |
| p2c | between the pin and the transistors | Contact | 22 cuts | 6.6 |
| p2c | between the pin and the transistors | Via1 | 21 cuts | 8.4 |
| p2c | between the pin and the transistors | Via2 | 1 cut | 0.4 |
| p2c | line at y = 162.048 um across 2 straps | Metal1+Metal2 | 0.21 + 0.29 um | 0.96 |
| p2c | pin line at y = 179.855 um | Metal2+Metal3 | 2 x 0.5 um = 1 um | 2 |

## Checks

Via3 of the sg13g2_IOPadOut30mA pad net: 70 cuts by the extraction, 70 on the route from the PMOS drains to the pin, and 70 by a plain region query over the pad strip ((5, 0) to (75, 3) um) with no connectivity.

The pad strip's own line crosses, by layer, Metal2 70 um, Metal3 70 um, Metal4 70 um, Metal5 70 um, TopMetal1 70 um, TopMetal2 70 um in the GDS, and the pad pin of the kit's LEF draws Metal2 70 um, Metal3 70 um, Metal4 70 um, Metal5 70 um, TopMetal1 70 um, TopMetal2 70 um. The binding Metal2 straps lie inside the cell, where the LEF draws no pin, so the LEF can check only the strip.

