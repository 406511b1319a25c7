# Cascoded sinks on n1 lost current at slow, -20 C

**Seen.** Cascodes on the sinks, their gate at an ideal 0.95 V, with the sinks still on n1 (schematic, slow, -20 C): ib3 fell from 9.56 to 9.01 uA, and to 8.37 uA with the gate at 0.9 V, against the row's 8.7 uA; the ripple fell only to 0.072 (ib1) and 0.129 (ib3), and with the multiplier's cascodes added (MN2, MN1, the pfet mirror) the multiplier's current moved to 16 uA.

**Cause.** ib3's line sits one MB0 VSG below vdd, 0.33 V at slow, -20 C, which leaves no room for two saturated devices at the sinks' density (W/L 0.5 at 1.9 uA a unit, Vdsat near 0.15 V). The sinks ran in triode at about 0.15 V while MN1, their reference, ran at 0.76 V, so the mirror lost current; with the sinks in triode their current also follows their drain at about 1.4 of it per volt.

**Fix.** A reference built as the sinks are: MN1S, four sink units fed by MPQ (four times MP1's current), with its own cascode on the same gate, so that its drain sits where the sinks' drains sit and the sinks copy it in triode as well (ib3 9.63 uA on the schematic, 9.35 uA drawn, at slow, -20 C). The sink units are twice MN1's width at its length, so that they sit nearer saturation, and the cascodes are narrow (W/L 2 a unit, L = 1 um): wider or longer ones (W/L 8, or L = 2 to 4 um) coupled more of the lines into their gate and raised ib3's ripple from 0.036 to 0.070 and 0.14 on the schematic.
