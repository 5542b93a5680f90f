TOULA load step from no load: 0 to 10 uA and back with 1 us edges
.param edge=1u light=0 heavy=10u
.include load_step.inc
.end
