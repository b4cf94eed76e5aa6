ngspice quits with a non-zero exit code
* ============================================================================
* bench_exit.sp    figure printed, then ngspice quits with 1
* ============================================================================

V1 a 0 1
R1 a 0 1k
.control
op
echo "level = $&v(a)"
quit 1
.endc
.end
