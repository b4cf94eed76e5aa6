parameter set after the deck's own
* ============================================================================
* parameter.sp    a figure that doubles a parameter
* ============================================================================

.param base = 1
V1 a 0 {base}
R1 a 0 1k
.control
op
let doubled = 2 * v(a)
echo "doubled = $&doubled"
.endc
.end
