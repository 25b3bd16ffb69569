* divider that runs but writes nothing

V1 top 0 1
R1 top tap 1k
R2 tap 0 3k

.control
op
.endc

.end
