ngspice reports an error and exits 0
* ============================================================================
* bench_error_line.sp    measure on a node the circuit lacks
* ============================================================================

V1 a 0 1
R1 a 0 1k
.control
tran 1n 10n
meas tran level find v(a) at=5n
meas tran other find v(nosuchnode) at=5n
.endc
.end
