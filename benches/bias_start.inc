* ==============================================================================
* bias_start.inc  macro and loads of the start-up benches
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDVDD  DVDD 0 pwl(0 0 100n {vdd})
VAVDD  AVDD 0 pwl(0 0 100n {vdda})
RIREF  AVDD IREF 10Meg

* ------------------------------------------------------------------------------
* Clock and data held low through 50 ohm
* ------------------------------------------------------------------------------
VLOW   LOWSRC 0 0
RCLK   LOWSRC CLK 50
RDATA  LOWSRC DLOW 50

* ------------------------------------------------------------------------------
* Loads: 25 ohm to VDDA and 1 pF on each output
* ------------------------------------------------------------------------------
RLP    AVDD OUTP 25
CLP    OUTP 0 1p
RLN    AVDD OUTN 25
CLN    OUTN 0 1p

* ------------------------------------------------------------------------------
* Macro with its control ports at their reset levels
* ------------------------------------------------------------------------------
* Trims at code 8 (REF at 16), nothing selected or parked, comparator off.
XDAC   CLK DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW 0 IREF OUTP OUTN
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0
+ DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0
+ DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0
+ DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0
+ DVDD 0 0 0 0 0 0 CMPOUT BRDY AVDD DVDD 0 dac8

* ------------------------------------------------------------------------------
* BRDY load
* ------------------------------------------------------------------------------
* D input of the sequencer's first synchroniser flop and its wire, as in the
* block harness
XBRDYLOAD BRDY 0 cparasitic c=3f
