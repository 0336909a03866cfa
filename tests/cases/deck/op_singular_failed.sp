* two sources in parallel: a singular matrix that no stepping can clear
v1 a 0 1
v2 a 0 2
r1 a b 1k
r2 b 0 1k
.tran 1p 10p
.control
run
echo analysis done
quit
.endc
.end
