# ============================================================================
# catalog.py    the cells that the build writes
# ============================================================================

from .blocks.column import column, replica_column, replica_line
from .primitives.bitcell import (LONG, MINIMUM, WEAK_READ, Sizes, bitcell, dummy_cell, replica_cell,
                               replica_cell_fingered)
from .primitives.guard_ring import guard_ring
from .primitives.level_sense import level_sense, level_sense_buffered
from .primitives.logic import inv, latch, nand2, nand3, nor2
from .primitives.tmc import tmc, tmc_unit
from .primitives.precharge import precharge
from .primitives.read_level import read_level
from .primitives.sense_amp import sense_amp

# end of the generator's range: the longest access of the study, widest replica
RANGE_END = Sizes(l_ax=3400, l_pu=2500)

CELLS = {
    "bitcell":              lambda: bitcell("bitcell", MINIMUM),
    "bitcell_long":         lambda: bitcell("bitcell_long", LONG),
    "replica_cell_m1":      lambda: replica_cell("replica_cell_m1", MINIMUM, 1),
    "replica_cell_m2":      lambda: replica_cell("replica_cell_m2", MINIMUM, 2),
    "replica_cell_long_m1": lambda: replica_cell("replica_cell_long_m1", LONG, 1),
    "replica_cell_long_m2": lambda: replica_cell("replica_cell_long_m2", LONG, 2),
    "dummy_cell":           lambda: dummy_cell("dummy_cell", MINIMUM),
    "dummy_cell_long":      lambda: dummy_cell("dummy_cell_long", LONG),
    "bitcell_l3400":        lambda: bitcell("bitcell_l3400", RANGE_END),
    "replica_cell_l3400_m3": lambda: replica_cell("replica_cell_l3400_m3", RANGE_END, 3),
    "precharge":            lambda: precharge("precharge", MINIMUM),
    "precharge_long":       lambda: precharge("precharge_long", LONG),
    "column16":             lambda: column("column16", MINIMUM),
    "column16_long":        lambda: column("column16_long", LONG),
    "column16_conv":        lambda: replica_column("column16_conv", MINIMUM),
    "column16_conv_long":   lambda: replica_column("column16_conv_long", LONG),
    "bitcell_wr":           lambda: bitcell("bitcell_wr", WEAK_READ),
    "replica_cell_wr_m2":   lambda: replica_cell("replica_cell_wr_m2", WEAK_READ, 2),
    "dummy_cell_wr":        lambda: dummy_cell("dummy_cell_wr", WEAK_READ),
    "precharge_wr":         lambda: precharge("precharge_wr", WEAK_READ),
    "column16_wr":          lambda: column("column16_wr", WEAK_READ),
    "column16_conv_wr":     lambda: replica_column("column16_conv_wr", WEAK_READ, m=2),
    "column16_conv_wr_m3":  lambda: replica_column("column16_conv_wr_m3", WEAK_READ, m=3),
    "rbl_half_wr":          lambda: replica_column("rbl_half_wr", WEAK_READ, replicas=6, m=2, rows=8),
    "rbl_half_wr_m3":       lambda: replica_column("rbl_half_wr_m3", WEAK_READ, replicas=6, m=3, rows=8),
    "rbl_stub_wr":          lambda: replica_column("rbl_stub_wr", WEAK_READ, replicas=6, m=2, rows=6),
    "replica_cell_wr_m3":   lambda: replica_cell("replica_cell_wr_m3", WEAK_READ, 3),
    "replica_cell_wr_f2":   lambda: replica_cell_fingered("replica_cell_wr_f2", WEAK_READ, 2),
    "replica_cell_wr_f3":   lambda: replica_cell_fingered("replica_cell_wr_f3", WEAK_READ, 3),
    "replica_cell_wr_foot2": lambda: replica_cell_fingered("replica_cell_wr_foot2", WEAK_READ, 2, foot=True),
    "replica_cell_wr_foot3": lambda: replica_cell_fingered("replica_cell_wr_foot3", WEAK_READ, 3, foot=True),
    "column16_conv_wr_f2":  lambda: replica_line("column16_conv_wr_f2", WEAK_READ, 2, 2, precharge_width=600),
    "column16_conv_wr_f3":  lambda: replica_line("column16_conv_wr_f3", WEAK_READ, 2, 3, precharge_width=900),
    "rbl_half_wr_f2":       lambda: replica_line("rbl_half_wr_f2", WEAK_READ, 6, 2, 8, precharge_width=2000),
    "rbl_half_wr_f3":       lambda: replica_line("rbl_half_wr_f3", WEAK_READ, 6, 3, 8, precharge_width=2900),
    "column16_conv_wr_w3":  lambda: replica_line("column16_conv_wr_w3", WEAK_READ, 2, 3, precharge_width=900,
                                                  shared=False),
    "rbl_half_wr_w3":       lambda: replica_line("rbl_half_wr_w3", WEAK_READ, 6, 3, 8, precharge_width=2900,
                                                  shared=False),
    "column16_conv_wr_foot2": lambda: replica_line("column16_conv_wr_foot2", WEAK_READ, 2, 2, foot_width=1800),
    "column16_conv_wr_foot3": lambda: replica_line("column16_conv_wr_foot3", WEAK_READ, 2, 3, foot_width=2700),
    "rbl_half_wr_foot2":    lambda: replica_line("rbl_half_wr_foot2", WEAK_READ, 6, 2, 8, foot_width=5400),
    "rbl_half_wr_foot3":    lambda: replica_line("rbl_half_wr_foot3", WEAK_READ, 6, 3, 8, foot_width=8100),
    "sense_amp":            lambda: sense_amp("sense_amp"),
    "guard_ring_p":         lambda: guard_ring("guard_ring_p", 2000, 1500, "p"),
    "guard_ring_n":         lambda: guard_ring("guard_ring_n", 2000, 1500, "n"),
    "level_sense":          lambda: level_sense("level_sense", WEAK_READ),
    "level_sense_reset":    lambda: level_sense("level_sense_reset", WEAK_READ, reset=True),
    "level_sense_buffered": lambda: level_sense_buffered("level_sense_buffered", WEAK_READ),
    "level_sense_buffered_reset": lambda: level_sense_buffered("level_sense_buffered_reset", WEAK_READ, reset=True),
    "inv_x1":               lambda: inv("inv_x1", 300, 600),
    "inv_x2":               lambda: inv("inv_x2", 300, 600, fingers=2),
    "inv_x4":               lambda: inv("inv_x4", 300, 600, fingers=4),
    "inv_x8":               lambda: inv("inv_x8", 300, 600, fingers=8),
    "nand2_x1":             lambda: nand2("nand2_x1", (600, 600), (600, 600)),
    "nand2_x2":             lambda: nand2("nand2_x2", (1200, 1200), (1200, 1200)),
    "nand3_x1":             lambda: nand3("nand3_x1", 900, 600),
    "nor2_x1":              lambda: nor2("nor2_x1", 300, 1200),
    "inv_tmc":              lambda: inv("inv_tmc", 500, 1000),
    "nand2_tmc":            lambda: nand2("nand2_tmc", (1300, 1300), (1300, 800)),
    "nand2_sense":          lambda: nand2("nand2_sense", (1000, 300), (1500, 300)),
    "latch_x1":             lambda: latch("latch_x1"),
    "tmc_unit":             lambda: tmc_unit("tmc_unit"),
    "tmc":                  lambda: tmc("tmc", units=12, trim=0),
    "read_level":           lambda: read_level("read_level"),
}
