TOULA load step: 10 uA to 2 mA and back with 1 us edges
.param edge=1u
.param light=10u heavy=2m
.include load_step.inc
.end
