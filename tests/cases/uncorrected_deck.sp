mode of a known answer
* =============================================================================
* uncorrected_deck.sp  prints the mode that reaches its own .param
* =============================================================================
.include $ROOT/build/xschem/sim/pixel.spice
.param hcg = 0
.param swing = 0.8
.csparam mode = {hcg}
.csparam span = {swing}
v1 a 0 1
r1 a 0 1k
.control
op
print mode span > mode.txt
.endc
.end
