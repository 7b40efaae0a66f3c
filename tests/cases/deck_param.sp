divider with its supply from a parameter
* =============================================================================
* deck_param.sp  a divider whose midpoint is half of top
* =============================================================================
.param top = 2
v1 top 0 {top}
r1 top mid 1k
r2 mid 0 1k
.control
op
echo "mid = $&v(mid)" > mid.txt
.endc
.end
