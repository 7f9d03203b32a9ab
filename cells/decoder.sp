* ==============================================================================
* decoder.sp  input register and row-column thermometer decoder
* ==============================================================================

.subckt decoder D7 D6 D5 D4 D3 D2 D1 D0 CLK RSTN
+ U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15
+ B3 B2 B1 B0 VDD VSS

* ------------------------------------------------------------------------------
* Input register
* ------------------------------------------------------------------------------
xreg7    Q7   Q7N  CLK  D7  RSTN VDD VSS sg13g2_dfrbp_1
xreg6    Q6   Q6N  CLK  D6  RSTN VDD VSS sg13g2_dfrbp_1
xreg5    Q5   Q5N  CLK  D5  RSTN VDD VSS sg13g2_dfrbp_1
xreg4    Q4   Q4N  CLK  D4  RSTN VDD VSS sg13g2_dfrbp_1
xreg3    Q3   Q3N  CLK  D3  RSTN VDD VSS sg13g2_dfrbp_1
xreg2    Q2   Q2N  CLK  D2  RSTN VDD VSS sg13g2_dfrbp_1
xreg1    Q1   Q1N  CLK  D1  RSTN VDD VSS sg13g2_dfrbp_1
xreg0    Q0   Q0N  CLK  D0  RSTN VDD VSS sg13g2_dfrbp_1

* tie cells
xtiehi   HI   VDD VSS sg13g2_tiehi
xtielo   LO   VDD VSS sg13g2_tielo

* ------------------------------------------------------------------------------
* Row and column thermometers
* ------------------------------------------------------------------------------
* R1..R3 from D7 D6, C1..C3 from D5 D4. R2 and C2 are a plain copy of the upper
* bit, put through an and2 with HI to keep the same gate delay as the others.
xrow1    R1   Q7  Q6  VDD VSS sg13g2_or2_1
xrow2    R2   Q7  HI  VDD VSS sg13g2_and2_1
xrow3    R3   Q7  Q6  VDD VSS sg13g2_and2_1
xcol1    C1   Q5  Q4  VDD VSS sg13g2_or2_1
xcol2    C2   Q5  HI  VDD VSS sg13g2_and2_1
xcol3    C3   Q5  Q4  VDD VSS sg13g2_and2_1

* ------------------------------------------------------------------------------
* Local a21o per unary cell
* ------------------------------------------------------------------------------
* Uk = R(a) & C(b) | R(a+1) with k = 4a + b, R0 = C0 = HI and R4 = LO, so Uk is
* high exactly when D7..D4 is at least k.
xunit1   U1   HI  C1  R1  VDD VSS sg13g2_a21o_1
xunit2   U2   HI  C2  R1  VDD VSS sg13g2_a21o_1
xunit3   U3   HI  C3  R1  VDD VSS sg13g2_a21o_1
xunit4   U4   R1  HI  R2  VDD VSS sg13g2_a21o_1
xunit5   U5   R1  C1  R2  VDD VSS sg13g2_a21o_1
xunit6   U6   R1  C2  R2  VDD VSS sg13g2_a21o_1
xunit7   U7   R1  C3  R2  VDD VSS sg13g2_a21o_1
xunit8   U8   R2  HI  R3  VDD VSS sg13g2_a21o_1
xunit9   U9   R2  C1  R3  VDD VSS sg13g2_a21o_1
xunit10  U10  R2  C2  R3  VDD VSS sg13g2_a21o_1
xunit11  U11  R2  C3  R3  VDD VSS sg13g2_a21o_1
xunit12  U12  R3  HI  LO  VDD VSS sg13g2_a21o_1
xunit13  U13  R3  C1  LO  VDD VSS sg13g2_a21o_1
xunit14  U14  R3  C2  LO  VDD VSS sg13g2_a21o_1
xunit15  U15  R3  C3  LO  VDD VSS sg13g2_a21o_1

* ------------------------------------------------------------------------------
* Binary path, matched to the unary gates
* ------------------------------------------------------------------------------
* Every path from a flip-flop to an output is one two-input gate and one a21o,
* so unary and binary outputs settle together.
xbin3    E3   Q3  HI  VDD VSS sg13g2_and2_1
xbin2    E2   Q2  HI  VDD VSS sg13g2_and2_1
xbin1    E1   Q1  HI  VDD VSS sg13g2_and2_1
xbin0    E0   Q0  HI  VDD VSS sg13g2_and2_1
xbout3   B3   E3  HI  LO  VDD VSS sg13g2_a21o_1
xbout2   B2   E2  HI  LO  VDD VSS sg13g2_a21o_1
xbout1   B1   E1  HI  LO  VDD VSS sg13g2_a21o_1
xbout0   B0   E0  HI  LO  VDD VSS sg13g2_a21o_1

.ends decoder
