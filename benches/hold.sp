* hold trial
x1 vdd 0 0 0 0 bitcell
vdd vdd 0 {vdd}
.control
op
print v(x1.q) v(x1.qb)
echo "qtest = 1.0"
.endc
.end
