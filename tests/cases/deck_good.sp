divider of known answer
* =============================================================================
* deck_good.sp  a divider whose midpoint is 1 V
* =============================================================================
.include $ROOT/spice/column_amp.spice
v1 top 0 2
r1 top mid 1k
r2 mid 0 1k
.control
op
echo "mid = $&v(mid)" > mid.txt
.endc
.end
