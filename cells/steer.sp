* ==============================================================================
* steer.sp  current-steering cell, 1 to 16 LSB
* ==============================================================================
* Every device has n fingers, one finger per LSB, so a finger always carries the
* same current density. Operating points below are at tt on the real bias (n 16).
* The kit's MOS subcircuits compute as, ad, ps and pd from w and ng when left at 0.

.subckt steer SRC GP GN SEL CAL OUTP OUTN VBC VBOC VBK VSS n=16

* source cascode
* gm/ID 14.1 at L 0.5u, 1.58 uA/um, VDsat 0.15 V (op hv_nmos tt)
XCS   VCS  VBC  SRC  VSS sg13_hv_nmos w={n*6u} l=0.5u ng={n}

* switch pair
* gm/ID 14.6 at L 0.3u, 4.7 uA/um (op lv_nmos tt). L 0.3u keeps VGS at 0.56 V
* at ss_cold with the source at 0.52 V, where L 0.13u needs 0.65 V.
XSP   DP   GP   VCS  VSS sg13_lv_nmos w={n*2u} l=0.3u ng={n}
XSN   DN   GN   VCS  VSS sg13_lv_nmos w={n*2u} l=0.3u ng={n}

* feedthrough dummies
* Half-size, drain and source on the switch drain, gate on the opposite phase,
* so the edge coupled through the switch overlap is cancelled on DP and DN.
XDP   DP   GN   DP   VSS sg13_lv_nmos w={n*1u} l=0.3u ng={n}
XDN   DN   GP   DN   VSS sg13_lv_nmos w={n*1u} l=0.3u ng={n}

* calibration switch
* Same size as the switch, so VCS does not move when the cell is moved to CAL.
XCAL  CAL  SEL  VCS  VSS sg13_lv_nmos w={n*2u} l=0.3u ng={n}

* output cascodes
* gm/ID 17 at L 0.5u, 0.6 uA/um on the conducting side (op hv_nmos tt). Three
* times the first cut's width puts both sides near weak inversion, so the
* idle drain sits less above the conducting one.
XOP   OUTP VBOC DP   VSS sg13_hv_nmos w={n*18u} l=0.5u ng={n}
XON   OUTN VBOC DN   VSS sg13_hv_nmos w={n*18u} l=0.5u ng={n}

* keep-alive sinks
* gm/ID 10.2 at L 2u, 0.65 uA/um (op hv_nmos tt), about 3/10 of the cell
* current. A third of that left the idle drain at 1.40 V at ff_hot, because
* the idle cascode sat far below the conducting one's VGS.
XKP   DP   VBK  VSS  VSS sg13_hv_nmos w={n*4.5u} l=2u ng={n}
XKN   DN   VBK  VSS  VSS sg13_hv_nmos w={n*4.5u} l=2u ng={n}

* drain reservoirs
* The rising gate leads the falling one, so it couples into the idle drain
* through the switch overlap before the pair turns over. About 5 fF a LSB
* divides that kick down.
XCDP  DP   VSS  cap_cmim w={sqrt(n)*1.75u} l={sqrt(n)*1.75u}
XCDN  DN   VSS  cap_cmim w={sqrt(n)*1.75u} l={sqrt(n)*1.75u}

.ends steer
