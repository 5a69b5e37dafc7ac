.subckt cell A B C
C0 A B 20f
C1 A 10f
.ends cell
