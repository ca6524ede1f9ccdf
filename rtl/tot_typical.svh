// arutrim_csa: the typical time over threshold, the one design constant that the trim search
// (rtl/trim_search.sv, through the bench wrapper) and the benches (arutrim/design.py) read.
// 1600 e, trim code 8, tt corner (architecture, 'Budgets': typical ToT). Changing it moves the
// window of every trimmed channel; the trim range (codes 0 to 15) is sized around it.
`define ARUTRIM_TOT_TYP_NS 35
// The search's window: a final count within +-10% of the typical ToT sets in_window.
`define ARUTRIM_WINDOW_PCT 10
// The search's bench clock, ps: one count of ToT. 500 MHz: 1 GHz does not close in the kit's cells
// at the slow corner (flow/, OpenROAD); the search turns every time into clocks.
`define ARUTRIM_CLK_PS 2000
