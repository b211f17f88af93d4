* a small extracted netlist whose capacitor has a value that is no number (written for the test)
.subckt small A B
C0 A B 1.5q
.ends
