core_settle: full-scale switching of the cell core with bench drivers
* ==============================================================================
* core_settle.sp  16 LSB cell settling and VL bump, 19 cells switching
* ==============================================================================
* All 19 switched cells turn over together, as on a full-scale step, so the
* gate charge of 19 pull-downs lands on VL. Cell U1 drives its own load pair
* (OUTP1, OUTN1) and is the cell measured. Each gate is a bench source between
* VL and VDD behind 100 ohm with 50 ps edges. The current a falling gate returns
* is injected into VL, as a driver pull-down would, while a rising gate is
* charged from the bench. The rising gate leads the falling one by 20 ps.

* supplies and reference
VDD   VDD  0 {vdd}
VDDA  VDDA 0 {vdda}
IREF  VDDA IREF 20u

* bias
XBIAS IREF VBN VBC VBOC VBK VL VDDA VDD 0 bias

* array and trims at code 8
XARRAY
+ U1S U1T3 U1T2 U1T1 U1T0 U2S U2T3 U2T2 U2T1 U2T0
+ U3S U3T3 U3T2 U3T1 U3T0 U4S U4T3 U4T2 U4T1 U4T0
+ U5S U5T3 U5T2 U5T1 U5T0 U6S U6T3 U6T2 U6T1 U6T0
+ U7S U7T3 U7T2 U7T1 U7T0 U8S U8T3 U8T2 U8T1 U8T0
+ U9S U9T3 U9T2 U9T1 U9T0 U10S U10T3 U10T2 U10T1 U10T0
+ U11S U11T3 U11T2 U11T1 U11T0 U12S U12T3 U12T2 U12T1 U12T0
+ U13S U13T3 U13T2 U13T1 U13T0 U14S U14T3 U14T2 U14T1 U14T0
+ U15S U15T3 U15T2 U15T1 U15T0 RSPARE RSPARE RSPARE RSPARE RSPARE
+ RSPARE B3S B2S B1S B0S BXS
+ VBN 0 csarray
VSPARE RSPARE 0 0.3
XT1_3 U1T3 U1S VDD VBC VDDA VDD 0 trim weight=1
XT1_2 U1T2 U1S 0 VBC VDDA VDD 0 trim weight=0.5
XT1_1 U1T1 U1S 0 VBC VDDA VDD 0 trim weight=0.25
XT1_0 U1T0 U1S 0 VBC VDDA VDD 0 trim weight=0.125
XT2_3 U2T3 U2S VDD VBC VDDA VDD 0 trim weight=1
XT2_2 U2T2 U2S 0 VBC VDDA VDD 0 trim weight=0.5
XT2_1 U2T1 U2S 0 VBC VDDA VDD 0 trim weight=0.25
XT2_0 U2T0 U2S 0 VBC VDDA VDD 0 trim weight=0.125
XT3_3 U3T3 U3S VDD VBC VDDA VDD 0 trim weight=1
XT3_2 U3T2 U3S 0 VBC VDDA VDD 0 trim weight=0.5
XT3_1 U3T1 U3S 0 VBC VDDA VDD 0 trim weight=0.25
XT3_0 U3T0 U3S 0 VBC VDDA VDD 0 trim weight=0.125
XT4_3 U4T3 U4S VDD VBC VDDA VDD 0 trim weight=1
XT4_2 U4T2 U4S 0 VBC VDDA VDD 0 trim weight=0.5
XT4_1 U4T1 U4S 0 VBC VDDA VDD 0 trim weight=0.25
XT4_0 U4T0 U4S 0 VBC VDDA VDD 0 trim weight=0.125
XT5_3 U5T3 U5S VDD VBC VDDA VDD 0 trim weight=1
XT5_2 U5T2 U5S 0 VBC VDDA VDD 0 trim weight=0.5
XT5_1 U5T1 U5S 0 VBC VDDA VDD 0 trim weight=0.25
XT5_0 U5T0 U5S 0 VBC VDDA VDD 0 trim weight=0.125
XT6_3 U6T3 U6S VDD VBC VDDA VDD 0 trim weight=1
XT6_2 U6T2 U6S 0 VBC VDDA VDD 0 trim weight=0.5
XT6_1 U6T1 U6S 0 VBC VDDA VDD 0 trim weight=0.25
XT6_0 U6T0 U6S 0 VBC VDDA VDD 0 trim weight=0.125
XT7_3 U7T3 U7S VDD VBC VDDA VDD 0 trim weight=1
XT7_2 U7T2 U7S 0 VBC VDDA VDD 0 trim weight=0.5
XT7_1 U7T1 U7S 0 VBC VDDA VDD 0 trim weight=0.25
XT7_0 U7T0 U7S 0 VBC VDDA VDD 0 trim weight=0.125
XT8_3 U8T3 U8S VDD VBC VDDA VDD 0 trim weight=1
XT8_2 U8T2 U8S 0 VBC VDDA VDD 0 trim weight=0.5
XT8_1 U8T1 U8S 0 VBC VDDA VDD 0 trim weight=0.25
XT8_0 U8T0 U8S 0 VBC VDDA VDD 0 trim weight=0.125
XT9_3 U9T3 U9S VDD VBC VDDA VDD 0 trim weight=1
XT9_2 U9T2 U9S 0 VBC VDDA VDD 0 trim weight=0.5
XT9_1 U9T1 U9S 0 VBC VDDA VDD 0 trim weight=0.25
XT9_0 U9T0 U9S 0 VBC VDDA VDD 0 trim weight=0.125
XT10_3 U10T3 U10S VDD VBC VDDA VDD 0 trim weight=1
XT10_2 U10T2 U10S 0 VBC VDDA VDD 0 trim weight=0.5
XT10_1 U10T1 U10S 0 VBC VDDA VDD 0 trim weight=0.25
XT10_0 U10T0 U10S 0 VBC VDDA VDD 0 trim weight=0.125
XT11_3 U11T3 U11S VDD VBC VDDA VDD 0 trim weight=1
XT11_2 U11T2 U11S 0 VBC VDDA VDD 0 trim weight=0.5
XT11_1 U11T1 U11S 0 VBC VDDA VDD 0 trim weight=0.25
XT11_0 U11T0 U11S 0 VBC VDDA VDD 0 trim weight=0.125
XT12_3 U12T3 U12S VDD VBC VDDA VDD 0 trim weight=1
XT12_2 U12T2 U12S 0 VBC VDDA VDD 0 trim weight=0.5
XT12_1 U12T1 U12S 0 VBC VDDA VDD 0 trim weight=0.25
XT12_0 U12T0 U12S 0 VBC VDDA VDD 0 trim weight=0.125
XT13_3 U13T3 U13S VDD VBC VDDA VDD 0 trim weight=1
XT13_2 U13T2 U13S 0 VBC VDDA VDD 0 trim weight=0.5
XT13_1 U13T1 U13S 0 VBC VDDA VDD 0 trim weight=0.25
XT13_0 U13T0 U13S 0 VBC VDDA VDD 0 trim weight=0.125
XT14_3 U14T3 U14S VDD VBC VDDA VDD 0 trim weight=1
XT14_2 U14T2 U14S 0 VBC VDDA VDD 0 trim weight=0.5
XT14_1 U14T1 U14S 0 VBC VDDA VDD 0 trim weight=0.25
XT14_0 U14T0 U14S 0 VBC VDDA VDD 0 trim weight=0.125
XT15_3 U15T3 U15S VDD VBC VDDA VDD 0 trim weight=1
XT15_2 U15T2 U15S 0 VBC VDDA VDD 0 trim weight=0.5
XT15_1 U15T1 U15S 0 VBC VDDA VDD 0 trim weight=0.25
XT15_0 U15T0 U15S 0 VBC VDDA VDD 0 trim weight=0.125

* bench drivers
BPU1 PU1X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPU1 PU1 PU1X 0
BQPU1 0 VL I = max(i(VPU1), 0)
RPU1 PU1 GPU1 100
BNU1 NU1X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNU1 NU1 NU1X 0
BQNU1 0 VL I = max(i(VNU1), 0)
RNU1 NU1 GNU1 100
BPU2 PU2X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPU2 PU2 PU2X 0
BQPU2 0 VL I = max(i(VPU2), 0)
RPU2 PU2 GPU2 100
BNU2 NU2X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNU2 NU2 NU2X 0
BQNU2 0 VL I = max(i(VNU2), 0)
RNU2 NU2 GNU2 100
BPU3 PU3X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPU3 PU3 PU3X 0
BQPU3 0 VL I = max(i(VPU3), 0)
RPU3 PU3 GPU3 100
BNU3 NU3X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNU3 NU3 NU3X 0
BQNU3 0 VL I = max(i(VNU3), 0)
RNU3 NU3 GNU3 100
BPU4 PU4X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPU4 PU4 PU4X 0
BQPU4 0 VL I = max(i(VPU4), 0)
RPU4 PU4 GPU4 100
BNU4 NU4X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNU4 NU4 NU4X 0
BQNU4 0 VL I = max(i(VNU4), 0)
RNU4 NU4 GNU4 100
BPU5 PU5X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPU5 PU5 PU5X 0
BQPU5 0 VL I = max(i(VPU5), 0)
RPU5 PU5 GPU5 100
BNU5 NU5X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNU5 NU5 NU5X 0
BQNU5 0 VL I = max(i(VNU5), 0)
RNU5 NU5 GNU5 100
BPU6 PU6X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPU6 PU6 PU6X 0
BQPU6 0 VL I = max(i(VPU6), 0)
RPU6 PU6 GPU6 100
BNU6 NU6X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNU6 NU6 NU6X 0
BQNU6 0 VL I = max(i(VNU6), 0)
RNU6 NU6 GNU6 100
BPU7 PU7X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPU7 PU7 PU7X 0
BQPU7 0 VL I = max(i(VPU7), 0)
RPU7 PU7 GPU7 100
BNU7 NU7X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNU7 NU7 NU7X 0
BQNU7 0 VL I = max(i(VNU7), 0)
RNU7 NU7 GNU7 100
BPU8 PU8X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPU8 PU8 PU8X 0
BQPU8 0 VL I = max(i(VPU8), 0)
RPU8 PU8 GPU8 100
BNU8 NU8X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNU8 NU8 NU8X 0
BQNU8 0 VL I = max(i(VNU8), 0)
RNU8 NU8 GNU8 100
BPU9 PU9X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPU9 PU9 PU9X 0
BQPU9 0 VL I = max(i(VPU9), 0)
RPU9 PU9 GPU9 100
BNU9 NU9X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNU9 NU9 NU9X 0
BQNU9 0 VL I = max(i(VNU9), 0)
RNU9 NU9 GNU9 100
BPU10 PU10X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPU10 PU10 PU10X 0
BQPU10 0 VL I = max(i(VPU10), 0)
RPU10 PU10 GPU10 100
BNU10 NU10X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNU10 NU10 NU10X 0
BQNU10 0 VL I = max(i(VNU10), 0)
RNU10 NU10 GNU10 100
BPU11 PU11X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPU11 PU11 PU11X 0
BQPU11 0 VL I = max(i(VPU11), 0)
RPU11 PU11 GPU11 100
BNU11 NU11X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNU11 NU11 NU11X 0
BQNU11 0 VL I = max(i(VNU11), 0)
RNU11 NU11 GNU11 100
BPU12 PU12X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPU12 PU12 PU12X 0
BQPU12 0 VL I = max(i(VPU12), 0)
RPU12 PU12 GPU12 100
BNU12 NU12X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNU12 NU12 NU12X 0
BQNU12 0 VL I = max(i(VNU12), 0)
RNU12 NU12 GNU12 100
BPU13 PU13X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPU13 PU13 PU13X 0
BQPU13 0 VL I = max(i(VPU13), 0)
RPU13 PU13 GPU13 100
BNU13 NU13X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNU13 NU13 NU13X 0
BQNU13 0 VL I = max(i(VNU13), 0)
RNU13 NU13 GNU13 100
BPU14 PU14X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPU14 PU14 PU14X 0
BQPU14 0 VL I = max(i(VPU14), 0)
RPU14 PU14 GPU14 100
BNU14 NU14X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNU14 NU14 NU14X 0
BQNU14 0 VL I = max(i(VNU14), 0)
RNU14 NU14 GNU14 100
BPU15 PU15X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPU15 PU15 PU15X 0
BQPU15 0 VL I = max(i(VPU15), 0)
RPU15 PU15 GPU15 100
BNU15 NU15X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNU15 NU15 NU15X 0
BQNU15 0 VL I = max(i(VNU15), 0)
RNU15 NU15 GNU15 100
BPB3 PB3X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPB3 PB3 PB3X 0
BQPB3 0 VL I = max(i(VPB3), 0)
RPB3 PB3 GPB3 100
BNB3 NB3X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNB3 NB3 NB3X 0
BQNB3 0 VL I = max(i(VNB3), 0)
RNB3 NB3 GNB3 100
BPB2 PB2X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPB2 PB2 PB2X 0
BQPB2 0 VL I = max(i(VPB2), 0)
RPB2 PB2 GPB2 100
BNB2 NB2X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNB2 NB2 NB2X 0
BQNB2 0 VL I = max(i(VNB2), 0)
RNB2 NB2 GNB2 100
BPB1 PB1X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPB1 PB1 PB1X 0
BQPB1 0 VL I = max(i(VPB1), 0)
RPB1 PB1 GPB1 100
BNB1 NB1X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNB1 NB1 NB1X 0
BQNB1 0 VL I = max(i(VNB1), 0)
RNB1 NB1 GNB1 100
BPB0 PB0X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 0, 5n, 0, 5.05n, 1, 25.02n, 1, 25.07n, 0, 1u, 0)
VPB0 PB0 PB0X 0
BQPB0 0 VL I = max(i(VPB0), 0)
RPB0 PB0 GPB0 100
BNB0 NB0X 0 V = v(VL) + (v(VDD) - v(VL)) * pwl(time, 0, 1, 5.02n, 1, 5.069999999999999n, 0, 25n, 0, 25.05n, 1, 1u, 1)
VNB0 NB0 NB0X 0
BQNB0 0 VL I = max(i(VNB0), 0)
RNB0 NB0 GNB0 100

* cells
VSEL  SEL 0 0
RCAL  VDD CAL 1.5k
XCU1 U1S GPU1 GNU1 0 CAL OUTP1 OUTN1 VBC VBOC VBK 0 steer n=16
XCU2 U2S GPU2 GNU2 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=16
XCU3 U3S GPU3 GNU3 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=16
XCU4 U4S GPU4 GNU4 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=16
XCU5 U5S GPU5 GNU5 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=16
XCU6 U6S GPU6 GNU6 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=16
XCU7 U7S GPU7 GNU7 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=16
XCU8 U8S GPU8 GNU8 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=16
XCU9 U9S GPU9 GNU9 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=16
XCU10 U10S GPU10 GNU10 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=16
XCU11 U11S GPU11 GNU11 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=16
XCU12 U12S GPU12 GNU12 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=16
XCU13 U13S GPU13 GNU13 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=16
XCU14 U14S GPU14 GNU14 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=16
XCU15 U15S GPU15 GNU15 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=16
XCB3 B3S GPB3 GNB3 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=8
XCB2 B2S GPB2 GNB2 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=4
XCB1 B1S GPB1 GNB1 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=2
XCB0 B0S GPB0 GNB0 0 CAL OUTP OUTN VBC VBOC VBK 0 steer n=1
RBX   BXS OUTN 10k

* loads
VMP1  VDDA MP1 0
RP1   MP1  OUTP1 25
CP1   OUTP1 VDDA 1p
VMN1  VDDA MN1 0
RN1   MN1  OUTN1 25
CN1   OUTN1 VDDA 1p
VMP   VDDA MP 0
RP    MP   OUTP 25
CP    OUTP VDDA 1p
VMN   VDDA MN 0
RN    MN   OUTN 25
CN    OUTN VDDA 1p

.control
set num_threads=1
save v(vl) v(xcu1.vcs) v(xcu1.dp) v(xcu1.dn) i(vmp1) i(vmn1) i(vmp) i(vmn) v(gpu1) v(gnu1)
tran 5p 45n

* cell U1, differential current and levels from the last 2 ns of each hold
let idiff = i(vmp1) - i(vmn1)
meas tran lvl_on  avg idiff from=23n to=25n
meas tran lvl_off avg idiff from=43n to=45n
meas tran lvl_p_on avg i(vmp1) from=23n to=25n
meas tran lvl_n_on avg i(vmn1) from=23n to=25n
meas tran lvl_p_off avg i(vmp1) from=43n to=45n
meas tran lvl_n_off avg i(vmn1) from=43n to=45n

* 0.5 LSB band, 5 uA single-ended and 10 uA differential
let err_d_on  = abs(idiff - lvl_on) - 10u
let err_p_on  = abs(i(vmp1) - lvl_p_on) - 5u
let err_n_on  = abs(i(vmn1) - lvl_n_on) - 5u
let err_d_off = abs(idiff - lvl_off) - 10u
let err_p_off = abs(i(vmp1) - lvl_p_off) - 5u
let err_n_off = abs(i(vmn1) - lvl_n_off) - 5u
meas tran td_on  when err_d_on=0  fall=last from=5n to=25n
meas tran tp_on  when err_p_on=0  fall=last from=5n to=25n
meas tran tn_on  when err_n_on=0  fall=last from=5n to=25n
meas tran td_off when err_d_off=0 fall=last from=25n to=45n
meas tran tp_off when err_p_off=0 fall=last from=25n to=45n
meas tran tn_off when err_n_off=0 fall=last from=25n to=45n

* VL and VCS excursions
meas tran vl_rest avg v(vl) from=3n to=5n
meas tran vl_peak_on max v(vl) from=5n to=25n
meas tran vl_peak_off max v(vl) from=25n to=45n
meas tran vl_after_on find v(vl) at=9n
meas tran vl_after_off find v(vl) at=29n
meas tran vcs_rest avg v(xcu1.vcs) from=3n to=5n
meas tran vcs_max max v(xcu1.vcs) from=5n to=45n
meas tran vcs_min min v(xcu1.vcs) from=5n to=45n
meas tran idle_max max v(xcu1.dn) from=5n to=25n

let cell_step_ua = (lvl_on - lvl_off) * 1e6 / 2
let settle_on_ns  = (max(max(td_on, tp_on), tn_on) - 5n) * 1e9
let settle_off_ns = (max(max(td_off, tp_off), tn_off) - 25n) * 1e9
let settle_ns = max(settle_on_ns, settle_off_ns)
let vl_bump_v = max(vl_peak_on, vl_peak_off) - vl_rest
let vl_left_v = max(vl_after_on, vl_after_off) - vl_rest
let vcs_excursion_v = max(vcs_max - vcs_rest, vcs_rest - vcs_min)
echo "cell_step_ua = $&cell_step_ua"
echo "settle_on_ns = $&settle_on_ns"
echo "settle_off_ns = $&settle_off_ns"
echo "settle_ns = $&settle_ns"
echo "vl_v = $&vl_rest"
echo "vl_bump_v = $&vl_bump_v"
echo "vl_left_after_4ns_v = $&vl_left_v"
echo "vcs_excursion_v = $&vcs_excursion_v"
echo "idle_drain_max_v = $&idle_max"
.endc

.end
