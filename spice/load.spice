* I-V load
* One res_high_po_0p69 unit of l 3.98 um is 2.4 kOhm (526 Ohm of heads plus 471 Ohm/um at tt).
* The trim chain is built from the same unit, so full scale is a count of equal resistors.
.subckt load outp outn vss
xrp outp vss vss sky130_fd_pr__res_high_po_0p69 l=3.98 mult=1 m=1  ; 2.4 kOhm, chain unit
xrn outn vss vss sky130_fd_pr__res_high_po_0p69 l=3.98 mult=1 m=1  ; 2.4 kOhm, chain unit
.ends load
