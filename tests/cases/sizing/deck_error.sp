* an instance of a subcircuit that no library defines
Vsource in 0 1
Xmissing in 0 nosuchcell
.control
set num_threads=1
op
echo "zitrim_point 0 delay 1"
.endc
.end
