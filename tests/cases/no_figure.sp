empty deck
V1 a 0 1
R1 a 0 1k
.control
op
echo nothing
.endc
.end
