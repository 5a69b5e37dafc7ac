.subckt cell A B C
C0 A B 20f
C1 A C 10q
.ends cell
