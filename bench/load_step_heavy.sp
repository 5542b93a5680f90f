TOULA load step from a heavy starting load to 2 mA and back with 5 us edges
.param edge=5u
.param light=300u heavy=2m
.include load_step.inc
.end
