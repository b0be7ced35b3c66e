* Detector lowpass

.subckt lpf inp inn outp outn vss

* 2 MOhm and 0.53 pF a side, pole near 150 kHz
* The series resistor equals the mixer load. A smaller one with a larger
* capacitor would pull the slow pole of the pair lower.
xrp inp outp vss rppd w=0.5u l=100u b=38
xrn inn outn vss rppd w=0.5u l=100u b=38
xcp outp vss cap_cmim w=14.5u l=14.5u ; resistor capacitance and 20 fF load make up the rest
xcn outn vss cap_cmim w=14.5u l=14.5u

.ends lpf
