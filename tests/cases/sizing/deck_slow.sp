* RC step with far more time points than the time-out allows
Vsource in 0 pwl(0 0 1n 0 1.001n 1)
Rseries in out 1k
Cload out 0 1p
.control
set num_threads=1
tran 1f 100u
echo "zitrim_point 0 delay 1"
.endc
.end
