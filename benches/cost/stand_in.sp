Eritrack read-path stand-in
* ============================================================================
* stand_in.sp    bitcell array sized like the read path
* ============================================================================
* Fields in braces are filled by make_stand_in.py.

.lib {models} {corner}
.option seed={seed}
.temp {temp}

{bitcell}{gates}

Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vread WL0 0 PWL(0 0 100p 0 150p {vdd})
{word_lines}

{array}

{initial}

.control
set num_threads=1
save {saved}
{stop_when}tran {step} {stop} 0 {step} uic
let split = v(BL0) - v(BLB0)
print split[length(split) - 1]
{timing}
rusage all
.endc
.end
