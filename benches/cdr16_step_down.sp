cdr16_step_down whole receiver at 16 Mbit/s with VDD stepped by -0.06 V after lock

.param step = -0.06
.include cdr16_step.inc
.end
