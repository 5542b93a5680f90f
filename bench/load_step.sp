TOULA load step: 10 uA to 2 mA and back with 5 us edges
.param edge=5u
.param light=10u heavy=2m
.include load_step.inc
.end
