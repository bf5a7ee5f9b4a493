divider sweep
.subckt sub a b
r1 a n 1k
r2 n b 1k
.ends
v1 1 0 1
x1 1 0 sub
.control
dc v1 0 1 0.5
set filetype=ascii
write divider_sweep.txt
.endc
.end
