External source into an RC, for the shared-library tests
vin in 0 dc 0 external
r1 in out 1k
c1 out 0 1p
.save v(out) v(in)
.tran 10p 1
.end
