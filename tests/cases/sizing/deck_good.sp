* RC step whose 50% delay is ln 2 times RC
Vsource in 0 pwl(0 0 1n 0 1.001n 1)
Rseries in out 1k
Cload out 0 1p
.control
set num_threads=1
tran 10p 10n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "zitrim_point 0 delay $&delay"
.endc
.end
