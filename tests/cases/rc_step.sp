* rc step through {{ resistance }} ohm
V1 in 0 PWL(0 0 10p 0 20p 1)
R1 in out {{ resistance }}
C1 out 0 1p

.control
tran 1p 5n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val={{ target }} rise=1
meas tran final find v(out) at=5n
.endc
.end
