deck with an unknown model
* =============================================================================
* deck_broken.sp  a deck that ngspice must refuse
* =============================================================================
m1 d g 0 0 no_such_model w=1u l=1u
vd d 0 1
vg g 0 1
.control
op
.endc
.end
