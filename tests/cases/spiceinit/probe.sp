* A deck that sets nothing: what a ~/.spiceinit sets changes its figures (tests/spiceinit.sh).
v1 a 0 pwl(0 0 1n 1.8)
r1 a b 1k
d1 b 0 dmod
.model dmod d(is=1e-14)
c1 b 0 1p
.control
tran 1p 5n
meas tran vb find v(b) at=4n
op
print i(v1)
quit
.endc
.end
