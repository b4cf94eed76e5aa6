deck without its end line
* ============================================================================
* bench_no_end.sp    a figure, but no .end line
* ============================================================================

V1 a 0 1
R1 a 0 1k
.control
op
echo "level = $&v(a)"
.endc
