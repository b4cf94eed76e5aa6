Eritrack read-path stand-in
* ============================================================================
* stand_in.sp    bitcell array sized like the read path
* ============================================================================
* Fields in braces are filled by make_stand_in.py.

.lib {models} {corner}
.option seed={seed}

{bitcell}

Vsupply VDD 0 1.2
Vground VSS 0 0
Vread WL0 0 PWL(0 0 100p 0 150p 1.2)
{word_lines}

{array}

{initial}

.control
set num_threads=1
save {saved}
tran {step} {stop} 0 {step} uic
let split = v(BL0) - v(BLB0)
print split[length(split) - 1]
rusage all
.endc
.end
