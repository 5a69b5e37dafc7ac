.subckt cell A B C
C0 A B 10f
C1 A C 20f
.ends cell
