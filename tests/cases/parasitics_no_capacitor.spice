.subckt cell A B C
R0 A B 1k
.ends cell
