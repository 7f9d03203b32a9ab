* ==============================================================================
* harness.inc  supplies, clock, reference and data pins around dac8
* ==============================================================================
* Each deck adds its own clock generator on CLKSRC, data sources on DIN7..DIN0,
* output loads on OUTP and OUTN, and the sequencer's ports: the sequencer
* itself (calseq.inc) or the state that calibration leaves (state.inc). The
* 250 MHz clock crosses half supply rising at 2.025 ns + k x 4 ns. A deck
* changes its data with the clock fall, at k x 4 ns with the same 50 ps edges,
* so that their breakpoints coincide; each code is registered on the next rise.

.include cells/dac8.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The supply nets are named DVDD and AVDD: on the long dac8 instance line,
* ngspice replaced nets named VDD and VDDA by the parameters {vdd} and {vdda},
* which left the whole macro unpowered.
VDVDD  DVDD  0 {vdd}
VAVDD  AVDD 0 {vdda}
* IREF from a bench source with a 10 Mohm output resistance
IIREF  AVDD IREF 20u
RIREF  AVDD IREF 10Meg

* ------------------------------------------------------------------------------
* Clock through 50 ohm, from the deck's generator on CLKSRC
* ------------------------------------------------------------------------------
RCLK   CLKSRC CLK 50

* ------------------------------------------------------------------------------
* Data pins through 50 ohm
* ------------------------------------------------------------------------------
RD7    DIN7 D7 50
RD6    DIN6 D6 50
RD5    DIN5 D5 50
RD4    DIN4 D4 50
RD3    DIN3 D3 50
RD2    DIN2 D2 50
RD1    DIN1 D1 50
RD0    DIN0 D0 50

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
XDAC   CLK D7 D6 D5 D4 D3 D2 D1 D0 DRSTN IREF OUTP OUTN
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ PARK1 PARK2 PARK3 PARK4 PARK5 PARK6 PARK7 PARK8 PARK9 PARK10 PARK11 PARK12 PARK13 PARK14 PARK15
+ SELB PARKB
+ T1_3 T1_2 T1_1 T1_0 T2_3 T2_2 T2_1 T2_0 T3_3 T3_2 T3_1 T3_0 T4_3 T4_2 T4_1 T4_0
+ T5_3 T5_2 T5_1 T5_0 T6_3 T6_2 T6_1 T6_0 T7_3 T7_2 T7_1 T7_0 T8_3 T8_2 T8_1 T8_0
+ T9_3 T9_2 T9_1 T9_0 T10_3 T10_2 T10_1 T10_0 T11_3 T11_2 T11_1 T11_0 T12_3 T12_2 T12_1 T12_0
+ T13_3 T13_2 T13_1 T13_0 T14_3 T14_2 T14_1 T14_0 T15_3 T15_2 T15_1 T15_0
+ TR4 TR3 TR2 TR1 TR0 CMPCLK CMPEN CMPOUT BRDY AVDD DVDD 0 dac8

* ------------------------------------------------------------------------------
* BRDY load
* ------------------------------------------------------------------------------
* D input of the sequencer's first synchroniser flop (1.6 fF in the kit's
* Liberty) and its wire
XBRDYLOAD BRDY 0 cparasitic c=3f
