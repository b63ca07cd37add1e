Hold area of DLYS2_1, DLYS4_1 and PDLY2_1 against chains of kit buffers and dlygate cells

* Written by `.venv/bin/python -m boltcell.holdarea deck` from the cells of signoff/bolt.toml, so do
* not edit it. The post script `.venv/bin/python -m boltcell.holdarea post` reads the measures back
* and picks each cell's least chain.

* EDGES
* Edge times are 20 % to 80 %, as in the kit Liberty, so the ramp is the time over 0.6.
.param ramp={0.0966n/0.6}

* STIMULUS
* A falls at 1 ns, rises at 6 ns and falls at 11 ns. Only the last two edges are measured, so each
* follows the opposite edge by 5 ns, as in the characterisation. A stacked stage keeps the charge of
* the edge before, and an edge from DC would read our cells slow.
VDD vdd 0 {vdd}
VA a 0 PWL(0 {vdd} 1n {vdd} {1n+ramp} 0 6n 0 {6n+ramp} {vdd} 11n {vdd} {11n+ramp} 0)

* STEP GRID
* Sources of zero amplitude put a corner every 15 ps over 2 ns after each measured edge. ngspice
* lands a step on every corner, so the step stays fine there and 100 ps elsewhere. The post script
* refuses a crossing after the window.
VGRID0 grid0 0 PULSE(0 0 6n 15p 15p 15p 60p 34)
RGRID0 grid0 0 1k
VGRID1 grid1 0 PULSE(0 0 11n 15p 15p 15p 60p 34)
RGRID1 grid1 0 1k

* CELLS
* Every select code of each cell, X loaded with 5 fF a drive unit.
Xdlys2_1 x_dlys2_1 a vdd 0 DLYS2_1
Cdlys2_1 x_dlys2_1 0 5f
Xdlys4_1 x_dlys4_1 a vdd 0 DLYS4_1
Cdlys4_1 x_dlys4_1 0 5f
Xpdly2_1_s0 x_pdly2_1_s0 a 0 vdd 0 PDLY2_1
Cpdly2_1_s0 x_pdly2_1_s0 0 5f
Xpdly2_1_s1 x_pdly2_1_s1 a vdd vdd 0 PDLY2_1
Cpdly2_1_s1 x_pdly2_1_s1 0 5f

* CHAINS
* Every series chain of sg13g2_buf_1, sg13g2_buf_2, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1 and
* sg13g2_dlygate4sd3_1 whose LEF area is at most 32.6592 um2, twice sd3, in every order. Each cell
* loads the next with its own input and the last takes the load of 5 fF. Five buf_1 already exceed
* the bound, so the set holds every chain under it, and a cell whose least chain would be larger
* gets a bound, not a ratio. signoff drops an .include of the kit's stdcell netlist and supplies the
* kit cells from its own extraction of their layout, as it does ours, so the deck includes nothing.
Xchain_buf1_5f_1 chain_buf1_5f_1 a vdd 0 sg13g2_buf_1
Cchain_buf1_5f chain_buf1_5f_1 0 5f
Xchain_buf2_5f_1 chain_buf2_5f_1 a vdd 0 sg13g2_buf_2
Cchain_buf2_5f chain_buf2_5f_1 0 5f
Xchain_sd1_5f_1 chain_sd1_5f_1 a vdd 0 sg13g2_dlygate4sd1_1
Cchain_sd1_5f chain_sd1_5f_1 0 5f
Xchain_sd2_5f_1 chain_sd2_5f_1 a vdd 0 sg13g2_dlygate4sd2_1
Cchain_sd2_5f chain_sd2_5f_1 0 5f
Xchain_sd3_5f_1 chain_sd3_5f_1 a vdd 0 sg13g2_dlygate4sd3_1
Cchain_sd3_5f chain_sd3_5f_1 0 5f
Xchain_buf1_buf1_5f_1 chain_buf1_buf1_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_5f_2 chain_buf1_buf1_5f_2 chain_buf1_buf1_5f_1 vdd 0 sg13g2_buf_1
Cchain_buf1_buf1_5f chain_buf1_buf1_5f_2 0 5f
Xchain_buf1_buf2_5f_1 chain_buf1_buf2_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf2_5f_2 chain_buf1_buf2_5f_2 chain_buf1_buf2_5f_1 vdd 0 sg13g2_buf_2
Cchain_buf1_buf2_5f chain_buf1_buf2_5f_2 0 5f
Xchain_buf1_sd1_5f_1 chain_buf1_sd1_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_sd1_5f_2 chain_buf1_sd1_5f_2 chain_buf1_sd1_5f_1 vdd 0 sg13g2_dlygate4sd1_1
Cchain_buf1_sd1_5f chain_buf1_sd1_5f_2 0 5f
Xchain_buf1_sd2_5f_1 chain_buf1_sd2_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_sd2_5f_2 chain_buf1_sd2_5f_2 chain_buf1_sd2_5f_1 vdd 0 sg13g2_dlygate4sd2_1
Cchain_buf1_sd2_5f chain_buf1_sd2_5f_2 0 5f
Xchain_buf1_sd3_5f_1 chain_buf1_sd3_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_sd3_5f_2 chain_buf1_sd3_5f_2 chain_buf1_sd3_5f_1 vdd 0 sg13g2_dlygate4sd3_1
Cchain_buf1_sd3_5f chain_buf1_sd3_5f_2 0 5f
Xchain_buf2_buf1_5f_1 chain_buf2_buf1_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_buf1_5f_2 chain_buf2_buf1_5f_2 chain_buf2_buf1_5f_1 vdd 0 sg13g2_buf_1
Cchain_buf2_buf1_5f chain_buf2_buf1_5f_2 0 5f
Xchain_buf2_buf2_5f_1 chain_buf2_buf2_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_buf2_5f_2 chain_buf2_buf2_5f_2 chain_buf2_buf2_5f_1 vdd 0 sg13g2_buf_2
Cchain_buf2_buf2_5f chain_buf2_buf2_5f_2 0 5f
Xchain_buf2_sd1_5f_1 chain_buf2_sd1_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_sd1_5f_2 chain_buf2_sd1_5f_2 chain_buf2_sd1_5f_1 vdd 0 sg13g2_dlygate4sd1_1
Cchain_buf2_sd1_5f chain_buf2_sd1_5f_2 0 5f
Xchain_buf2_sd2_5f_1 chain_buf2_sd2_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_sd2_5f_2 chain_buf2_sd2_5f_2 chain_buf2_sd2_5f_1 vdd 0 sg13g2_dlygate4sd2_1
Cchain_buf2_sd2_5f chain_buf2_sd2_5f_2 0 5f
Xchain_buf2_sd3_5f_1 chain_buf2_sd3_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_sd3_5f_2 chain_buf2_sd3_5f_2 chain_buf2_sd3_5f_1 vdd 0 sg13g2_dlygate4sd3_1
Cchain_buf2_sd3_5f chain_buf2_sd3_5f_2 0 5f
Xchain_sd1_buf1_5f_1 chain_sd1_buf1_5f_1 a vdd 0 sg13g2_dlygate4sd1_1
Xchain_sd1_buf1_5f_2 chain_sd1_buf1_5f_2 chain_sd1_buf1_5f_1 vdd 0 sg13g2_buf_1
Cchain_sd1_buf1_5f chain_sd1_buf1_5f_2 0 5f
Xchain_sd1_buf2_5f_1 chain_sd1_buf2_5f_1 a vdd 0 sg13g2_dlygate4sd1_1
Xchain_sd1_buf2_5f_2 chain_sd1_buf2_5f_2 chain_sd1_buf2_5f_1 vdd 0 sg13g2_buf_2
Cchain_sd1_buf2_5f chain_sd1_buf2_5f_2 0 5f
Xchain_sd1_sd1_5f_1 chain_sd1_sd1_5f_1 a vdd 0 sg13g2_dlygate4sd1_1
Xchain_sd1_sd1_5f_2 chain_sd1_sd1_5f_2 chain_sd1_sd1_5f_1 vdd 0 sg13g2_dlygate4sd1_1
Cchain_sd1_sd1_5f chain_sd1_sd1_5f_2 0 5f
Xchain_sd1_sd2_5f_1 chain_sd1_sd2_5f_1 a vdd 0 sg13g2_dlygate4sd1_1
Xchain_sd1_sd2_5f_2 chain_sd1_sd2_5f_2 chain_sd1_sd2_5f_1 vdd 0 sg13g2_dlygate4sd2_1
Cchain_sd1_sd2_5f chain_sd1_sd2_5f_2 0 5f
Xchain_sd1_sd3_5f_1 chain_sd1_sd3_5f_1 a vdd 0 sg13g2_dlygate4sd1_1
Xchain_sd1_sd3_5f_2 chain_sd1_sd3_5f_2 chain_sd1_sd3_5f_1 vdd 0 sg13g2_dlygate4sd3_1
Cchain_sd1_sd3_5f chain_sd1_sd3_5f_2 0 5f
Xchain_sd2_buf1_5f_1 chain_sd2_buf1_5f_1 a vdd 0 sg13g2_dlygate4sd2_1
Xchain_sd2_buf1_5f_2 chain_sd2_buf1_5f_2 chain_sd2_buf1_5f_1 vdd 0 sg13g2_buf_1
Cchain_sd2_buf1_5f chain_sd2_buf1_5f_2 0 5f
Xchain_sd2_buf2_5f_1 chain_sd2_buf2_5f_1 a vdd 0 sg13g2_dlygate4sd2_1
Xchain_sd2_buf2_5f_2 chain_sd2_buf2_5f_2 chain_sd2_buf2_5f_1 vdd 0 sg13g2_buf_2
Cchain_sd2_buf2_5f chain_sd2_buf2_5f_2 0 5f
Xchain_sd2_sd1_5f_1 chain_sd2_sd1_5f_1 a vdd 0 sg13g2_dlygate4sd2_1
Xchain_sd2_sd1_5f_2 chain_sd2_sd1_5f_2 chain_sd2_sd1_5f_1 vdd 0 sg13g2_dlygate4sd1_1
Cchain_sd2_sd1_5f chain_sd2_sd1_5f_2 0 5f
Xchain_sd2_sd2_5f_1 chain_sd2_sd2_5f_1 a vdd 0 sg13g2_dlygate4sd2_1
Xchain_sd2_sd2_5f_2 chain_sd2_sd2_5f_2 chain_sd2_sd2_5f_1 vdd 0 sg13g2_dlygate4sd2_1
Cchain_sd2_sd2_5f chain_sd2_sd2_5f_2 0 5f
Xchain_sd2_sd3_5f_1 chain_sd2_sd3_5f_1 a vdd 0 sg13g2_dlygate4sd2_1
Xchain_sd2_sd3_5f_2 chain_sd2_sd3_5f_2 chain_sd2_sd3_5f_1 vdd 0 sg13g2_dlygate4sd3_1
Cchain_sd2_sd3_5f chain_sd2_sd3_5f_2 0 5f
Xchain_sd3_buf1_5f_1 chain_sd3_buf1_5f_1 a vdd 0 sg13g2_dlygate4sd3_1
Xchain_sd3_buf1_5f_2 chain_sd3_buf1_5f_2 chain_sd3_buf1_5f_1 vdd 0 sg13g2_buf_1
Cchain_sd3_buf1_5f chain_sd3_buf1_5f_2 0 5f
Xchain_sd3_buf2_5f_1 chain_sd3_buf2_5f_1 a vdd 0 sg13g2_dlygate4sd3_1
Xchain_sd3_buf2_5f_2 chain_sd3_buf2_5f_2 chain_sd3_buf2_5f_1 vdd 0 sg13g2_buf_2
Cchain_sd3_buf2_5f chain_sd3_buf2_5f_2 0 5f
Xchain_sd3_sd1_5f_1 chain_sd3_sd1_5f_1 a vdd 0 sg13g2_dlygate4sd3_1
Xchain_sd3_sd1_5f_2 chain_sd3_sd1_5f_2 chain_sd3_sd1_5f_1 vdd 0 sg13g2_dlygate4sd1_1
Cchain_sd3_sd1_5f chain_sd3_sd1_5f_2 0 5f
Xchain_sd3_sd2_5f_1 chain_sd3_sd2_5f_1 a vdd 0 sg13g2_dlygate4sd3_1
Xchain_sd3_sd2_5f_2 chain_sd3_sd2_5f_2 chain_sd3_sd2_5f_1 vdd 0 sg13g2_dlygate4sd2_1
Cchain_sd3_sd2_5f chain_sd3_sd2_5f_2 0 5f
Xchain_sd3_sd3_5f_1 chain_sd3_sd3_5f_1 a vdd 0 sg13g2_dlygate4sd3_1
Xchain_sd3_sd3_5f_2 chain_sd3_sd3_5f_2 chain_sd3_sd3_5f_1 vdd 0 sg13g2_dlygate4sd3_1
Cchain_sd3_sd3_5f chain_sd3_sd3_5f_2 0 5f
Xchain_buf1_buf1_buf1_5f_1 chain_buf1_buf1_buf1_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_buf1_5f_2 chain_buf1_buf1_buf1_5f_2 chain_buf1_buf1_buf1_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_buf1_5f_3 chain_buf1_buf1_buf1_5f_3 chain_buf1_buf1_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_buf1_buf1_buf1_5f chain_buf1_buf1_buf1_5f_3 0 5f
Xchain_buf1_buf1_buf2_5f_1 chain_buf1_buf1_buf2_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_buf2_5f_2 chain_buf1_buf1_buf2_5f_2 chain_buf1_buf1_buf2_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_buf2_5f_3 chain_buf1_buf1_buf2_5f_3 chain_buf1_buf1_buf2_5f_2 vdd 0 sg13g2_buf_2
Cchain_buf1_buf1_buf2_5f chain_buf1_buf1_buf2_5f_3 0 5f
Xchain_buf1_buf1_sd1_5f_1 chain_buf1_buf1_sd1_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_sd1_5f_2 chain_buf1_buf1_sd1_5f_2 chain_buf1_buf1_sd1_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_sd1_5f_3 chain_buf1_buf1_sd1_5f_3 chain_buf1_buf1_sd1_5f_2 vdd 0 sg13g2_dlygate4sd1_1
Cchain_buf1_buf1_sd1_5f chain_buf1_buf1_sd1_5f_3 0 5f
Xchain_buf1_buf1_sd2_5f_1 chain_buf1_buf1_sd2_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_sd2_5f_2 chain_buf1_buf1_sd2_5f_2 chain_buf1_buf1_sd2_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_sd2_5f_3 chain_buf1_buf1_sd2_5f_3 chain_buf1_buf1_sd2_5f_2 vdd 0 sg13g2_dlygate4sd2_1
Cchain_buf1_buf1_sd2_5f chain_buf1_buf1_sd2_5f_3 0 5f
Xchain_buf1_buf1_sd3_5f_1 chain_buf1_buf1_sd3_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_sd3_5f_2 chain_buf1_buf1_sd3_5f_2 chain_buf1_buf1_sd3_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_sd3_5f_3 chain_buf1_buf1_sd3_5f_3 chain_buf1_buf1_sd3_5f_2 vdd 0 sg13g2_dlygate4sd3_1
Cchain_buf1_buf1_sd3_5f chain_buf1_buf1_sd3_5f_3 0 5f
Xchain_buf1_buf2_buf1_5f_1 chain_buf1_buf2_buf1_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf2_buf1_5f_2 chain_buf1_buf2_buf1_5f_2 chain_buf1_buf2_buf1_5f_1 vdd 0 sg13g2_buf_2
Xchain_buf1_buf2_buf1_5f_3 chain_buf1_buf2_buf1_5f_3 chain_buf1_buf2_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_buf1_buf2_buf1_5f chain_buf1_buf2_buf1_5f_3 0 5f
Xchain_buf1_buf2_buf2_5f_1 chain_buf1_buf2_buf2_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf2_buf2_5f_2 chain_buf1_buf2_buf2_5f_2 chain_buf1_buf2_buf2_5f_1 vdd 0 sg13g2_buf_2
Xchain_buf1_buf2_buf2_5f_3 chain_buf1_buf2_buf2_5f_3 chain_buf1_buf2_buf2_5f_2 vdd 0 sg13g2_buf_2
Cchain_buf1_buf2_buf2_5f chain_buf1_buf2_buf2_5f_3 0 5f
Xchain_buf1_buf2_sd1_5f_1 chain_buf1_buf2_sd1_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf2_sd1_5f_2 chain_buf1_buf2_sd1_5f_2 chain_buf1_buf2_sd1_5f_1 vdd 0 sg13g2_buf_2
Xchain_buf1_buf2_sd1_5f_3 chain_buf1_buf2_sd1_5f_3 chain_buf1_buf2_sd1_5f_2 vdd 0 sg13g2_dlygate4sd1_1
Cchain_buf1_buf2_sd1_5f chain_buf1_buf2_sd1_5f_3 0 5f
Xchain_buf1_buf2_sd2_5f_1 chain_buf1_buf2_sd2_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf2_sd2_5f_2 chain_buf1_buf2_sd2_5f_2 chain_buf1_buf2_sd2_5f_1 vdd 0 sg13g2_buf_2
Xchain_buf1_buf2_sd2_5f_3 chain_buf1_buf2_sd2_5f_3 chain_buf1_buf2_sd2_5f_2 vdd 0 sg13g2_dlygate4sd2_1
Cchain_buf1_buf2_sd2_5f chain_buf1_buf2_sd2_5f_3 0 5f
Xchain_buf1_buf2_sd3_5f_1 chain_buf1_buf2_sd3_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf2_sd3_5f_2 chain_buf1_buf2_sd3_5f_2 chain_buf1_buf2_sd3_5f_1 vdd 0 sg13g2_buf_2
Xchain_buf1_buf2_sd3_5f_3 chain_buf1_buf2_sd3_5f_3 chain_buf1_buf2_sd3_5f_2 vdd 0 sg13g2_dlygate4sd3_1
Cchain_buf1_buf2_sd3_5f chain_buf1_buf2_sd3_5f_3 0 5f
Xchain_buf1_sd1_buf1_5f_1 chain_buf1_sd1_buf1_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_sd1_buf1_5f_2 chain_buf1_sd1_buf1_5f_2 chain_buf1_sd1_buf1_5f_1 vdd 0 sg13g2_dlygate4sd1_1
Xchain_buf1_sd1_buf1_5f_3 chain_buf1_sd1_buf1_5f_3 chain_buf1_sd1_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_buf1_sd1_buf1_5f chain_buf1_sd1_buf1_5f_3 0 5f
Xchain_buf1_sd1_buf2_5f_1 chain_buf1_sd1_buf2_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_sd1_buf2_5f_2 chain_buf1_sd1_buf2_5f_2 chain_buf1_sd1_buf2_5f_1 vdd 0 sg13g2_dlygate4sd1_1
Xchain_buf1_sd1_buf2_5f_3 chain_buf1_sd1_buf2_5f_3 chain_buf1_sd1_buf2_5f_2 vdd 0 sg13g2_buf_2
Cchain_buf1_sd1_buf2_5f chain_buf1_sd1_buf2_5f_3 0 5f
Xchain_buf1_sd2_buf1_5f_1 chain_buf1_sd2_buf1_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_sd2_buf1_5f_2 chain_buf1_sd2_buf1_5f_2 chain_buf1_sd2_buf1_5f_1 vdd 0 sg13g2_dlygate4sd2_1
Xchain_buf1_sd2_buf1_5f_3 chain_buf1_sd2_buf1_5f_3 chain_buf1_sd2_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_buf1_sd2_buf1_5f chain_buf1_sd2_buf1_5f_3 0 5f
Xchain_buf1_sd2_buf2_5f_1 chain_buf1_sd2_buf2_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_sd2_buf2_5f_2 chain_buf1_sd2_buf2_5f_2 chain_buf1_sd2_buf2_5f_1 vdd 0 sg13g2_dlygate4sd2_1
Xchain_buf1_sd2_buf2_5f_3 chain_buf1_sd2_buf2_5f_3 chain_buf1_sd2_buf2_5f_2 vdd 0 sg13g2_buf_2
Cchain_buf1_sd2_buf2_5f chain_buf1_sd2_buf2_5f_3 0 5f
Xchain_buf1_sd3_buf1_5f_1 chain_buf1_sd3_buf1_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_sd3_buf1_5f_2 chain_buf1_sd3_buf1_5f_2 chain_buf1_sd3_buf1_5f_1 vdd 0 sg13g2_dlygate4sd3_1
Xchain_buf1_sd3_buf1_5f_3 chain_buf1_sd3_buf1_5f_3 chain_buf1_sd3_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_buf1_sd3_buf1_5f chain_buf1_sd3_buf1_5f_3 0 5f
Xchain_buf1_sd3_buf2_5f_1 chain_buf1_sd3_buf2_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_sd3_buf2_5f_2 chain_buf1_sd3_buf2_5f_2 chain_buf1_sd3_buf2_5f_1 vdd 0 sg13g2_dlygate4sd3_1
Xchain_buf1_sd3_buf2_5f_3 chain_buf1_sd3_buf2_5f_3 chain_buf1_sd3_buf2_5f_2 vdd 0 sg13g2_buf_2
Cchain_buf1_sd3_buf2_5f chain_buf1_sd3_buf2_5f_3 0 5f
Xchain_buf2_buf1_buf1_5f_1 chain_buf2_buf1_buf1_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_buf1_buf1_5f_2 chain_buf2_buf1_buf1_5f_2 chain_buf2_buf1_buf1_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf2_buf1_buf1_5f_3 chain_buf2_buf1_buf1_5f_3 chain_buf2_buf1_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_buf2_buf1_buf1_5f chain_buf2_buf1_buf1_5f_3 0 5f
Xchain_buf2_buf1_buf2_5f_1 chain_buf2_buf1_buf2_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_buf1_buf2_5f_2 chain_buf2_buf1_buf2_5f_2 chain_buf2_buf1_buf2_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf2_buf1_buf2_5f_3 chain_buf2_buf1_buf2_5f_3 chain_buf2_buf1_buf2_5f_2 vdd 0 sg13g2_buf_2
Cchain_buf2_buf1_buf2_5f chain_buf2_buf1_buf2_5f_3 0 5f
Xchain_buf2_buf1_sd1_5f_1 chain_buf2_buf1_sd1_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_buf1_sd1_5f_2 chain_buf2_buf1_sd1_5f_2 chain_buf2_buf1_sd1_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf2_buf1_sd1_5f_3 chain_buf2_buf1_sd1_5f_3 chain_buf2_buf1_sd1_5f_2 vdd 0 sg13g2_dlygate4sd1_1
Cchain_buf2_buf1_sd1_5f chain_buf2_buf1_sd1_5f_3 0 5f
Xchain_buf2_buf1_sd2_5f_1 chain_buf2_buf1_sd2_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_buf1_sd2_5f_2 chain_buf2_buf1_sd2_5f_2 chain_buf2_buf1_sd2_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf2_buf1_sd2_5f_3 chain_buf2_buf1_sd2_5f_3 chain_buf2_buf1_sd2_5f_2 vdd 0 sg13g2_dlygate4sd2_1
Cchain_buf2_buf1_sd2_5f chain_buf2_buf1_sd2_5f_3 0 5f
Xchain_buf2_buf1_sd3_5f_1 chain_buf2_buf1_sd3_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_buf1_sd3_5f_2 chain_buf2_buf1_sd3_5f_2 chain_buf2_buf1_sd3_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf2_buf1_sd3_5f_3 chain_buf2_buf1_sd3_5f_3 chain_buf2_buf1_sd3_5f_2 vdd 0 sg13g2_dlygate4sd3_1
Cchain_buf2_buf1_sd3_5f chain_buf2_buf1_sd3_5f_3 0 5f
Xchain_buf2_buf2_buf1_5f_1 chain_buf2_buf2_buf1_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_buf2_buf1_5f_2 chain_buf2_buf2_buf1_5f_2 chain_buf2_buf2_buf1_5f_1 vdd 0 sg13g2_buf_2
Xchain_buf2_buf2_buf1_5f_3 chain_buf2_buf2_buf1_5f_3 chain_buf2_buf2_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_buf2_buf2_buf1_5f chain_buf2_buf2_buf1_5f_3 0 5f
Xchain_buf2_buf2_buf2_5f_1 chain_buf2_buf2_buf2_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_buf2_buf2_5f_2 chain_buf2_buf2_buf2_5f_2 chain_buf2_buf2_buf2_5f_1 vdd 0 sg13g2_buf_2
Xchain_buf2_buf2_buf2_5f_3 chain_buf2_buf2_buf2_5f_3 chain_buf2_buf2_buf2_5f_2 vdd 0 sg13g2_buf_2
Cchain_buf2_buf2_buf2_5f chain_buf2_buf2_buf2_5f_3 0 5f
Xchain_buf2_buf2_sd1_5f_1 chain_buf2_buf2_sd1_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_buf2_sd1_5f_2 chain_buf2_buf2_sd1_5f_2 chain_buf2_buf2_sd1_5f_1 vdd 0 sg13g2_buf_2
Xchain_buf2_buf2_sd1_5f_3 chain_buf2_buf2_sd1_5f_3 chain_buf2_buf2_sd1_5f_2 vdd 0 sg13g2_dlygate4sd1_1
Cchain_buf2_buf2_sd1_5f chain_buf2_buf2_sd1_5f_3 0 5f
Xchain_buf2_buf2_sd2_5f_1 chain_buf2_buf2_sd2_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_buf2_sd2_5f_2 chain_buf2_buf2_sd2_5f_2 chain_buf2_buf2_sd2_5f_1 vdd 0 sg13g2_buf_2
Xchain_buf2_buf2_sd2_5f_3 chain_buf2_buf2_sd2_5f_3 chain_buf2_buf2_sd2_5f_2 vdd 0 sg13g2_dlygate4sd2_1
Cchain_buf2_buf2_sd2_5f chain_buf2_buf2_sd2_5f_3 0 5f
Xchain_buf2_sd1_buf1_5f_1 chain_buf2_sd1_buf1_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_sd1_buf1_5f_2 chain_buf2_sd1_buf1_5f_2 chain_buf2_sd1_buf1_5f_1 vdd 0 sg13g2_dlygate4sd1_1
Xchain_buf2_sd1_buf1_5f_3 chain_buf2_sd1_buf1_5f_3 chain_buf2_sd1_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_buf2_sd1_buf1_5f chain_buf2_sd1_buf1_5f_3 0 5f
Xchain_buf2_sd1_buf2_5f_1 chain_buf2_sd1_buf2_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_sd1_buf2_5f_2 chain_buf2_sd1_buf2_5f_2 chain_buf2_sd1_buf2_5f_1 vdd 0 sg13g2_dlygate4sd1_1
Xchain_buf2_sd1_buf2_5f_3 chain_buf2_sd1_buf2_5f_3 chain_buf2_sd1_buf2_5f_2 vdd 0 sg13g2_buf_2
Cchain_buf2_sd1_buf2_5f chain_buf2_sd1_buf2_5f_3 0 5f
Xchain_buf2_sd2_buf1_5f_1 chain_buf2_sd2_buf1_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_sd2_buf1_5f_2 chain_buf2_sd2_buf1_5f_2 chain_buf2_sd2_buf1_5f_1 vdd 0 sg13g2_dlygate4sd2_1
Xchain_buf2_sd2_buf1_5f_3 chain_buf2_sd2_buf1_5f_3 chain_buf2_sd2_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_buf2_sd2_buf1_5f chain_buf2_sd2_buf1_5f_3 0 5f
Xchain_buf2_sd2_buf2_5f_1 chain_buf2_sd2_buf2_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_sd2_buf2_5f_2 chain_buf2_sd2_buf2_5f_2 chain_buf2_sd2_buf2_5f_1 vdd 0 sg13g2_dlygate4sd2_1
Xchain_buf2_sd2_buf2_5f_3 chain_buf2_sd2_buf2_5f_3 chain_buf2_sd2_buf2_5f_2 vdd 0 sg13g2_buf_2
Cchain_buf2_sd2_buf2_5f chain_buf2_sd2_buf2_5f_3 0 5f
Xchain_buf2_sd3_buf1_5f_1 chain_buf2_sd3_buf1_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_sd3_buf1_5f_2 chain_buf2_sd3_buf1_5f_2 chain_buf2_sd3_buf1_5f_1 vdd 0 sg13g2_dlygate4sd3_1
Xchain_buf2_sd3_buf1_5f_3 chain_buf2_sd3_buf1_5f_3 chain_buf2_sd3_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_buf2_sd3_buf1_5f chain_buf2_sd3_buf1_5f_3 0 5f
Xchain_sd1_buf1_buf1_5f_1 chain_sd1_buf1_buf1_5f_1 a vdd 0 sg13g2_dlygate4sd1_1
Xchain_sd1_buf1_buf1_5f_2 chain_sd1_buf1_buf1_5f_2 chain_sd1_buf1_buf1_5f_1 vdd 0 sg13g2_buf_1
Xchain_sd1_buf1_buf1_5f_3 chain_sd1_buf1_buf1_5f_3 chain_sd1_buf1_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_sd1_buf1_buf1_5f chain_sd1_buf1_buf1_5f_3 0 5f
Xchain_sd1_buf1_buf2_5f_1 chain_sd1_buf1_buf2_5f_1 a vdd 0 sg13g2_dlygate4sd1_1
Xchain_sd1_buf1_buf2_5f_2 chain_sd1_buf1_buf2_5f_2 chain_sd1_buf1_buf2_5f_1 vdd 0 sg13g2_buf_1
Xchain_sd1_buf1_buf2_5f_3 chain_sd1_buf1_buf2_5f_3 chain_sd1_buf1_buf2_5f_2 vdd 0 sg13g2_buf_2
Cchain_sd1_buf1_buf2_5f chain_sd1_buf1_buf2_5f_3 0 5f
Xchain_sd1_buf2_buf1_5f_1 chain_sd1_buf2_buf1_5f_1 a vdd 0 sg13g2_dlygate4sd1_1
Xchain_sd1_buf2_buf1_5f_2 chain_sd1_buf2_buf1_5f_2 chain_sd1_buf2_buf1_5f_1 vdd 0 sg13g2_buf_2
Xchain_sd1_buf2_buf1_5f_3 chain_sd1_buf2_buf1_5f_3 chain_sd1_buf2_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_sd1_buf2_buf1_5f chain_sd1_buf2_buf1_5f_3 0 5f
Xchain_sd1_buf2_buf2_5f_1 chain_sd1_buf2_buf2_5f_1 a vdd 0 sg13g2_dlygate4sd1_1
Xchain_sd1_buf2_buf2_5f_2 chain_sd1_buf2_buf2_5f_2 chain_sd1_buf2_buf2_5f_1 vdd 0 sg13g2_buf_2
Xchain_sd1_buf2_buf2_5f_3 chain_sd1_buf2_buf2_5f_3 chain_sd1_buf2_buf2_5f_2 vdd 0 sg13g2_buf_2
Cchain_sd1_buf2_buf2_5f chain_sd1_buf2_buf2_5f_3 0 5f
Xchain_sd2_buf1_buf1_5f_1 chain_sd2_buf1_buf1_5f_1 a vdd 0 sg13g2_dlygate4sd2_1
Xchain_sd2_buf1_buf1_5f_2 chain_sd2_buf1_buf1_5f_2 chain_sd2_buf1_buf1_5f_1 vdd 0 sg13g2_buf_1
Xchain_sd2_buf1_buf1_5f_3 chain_sd2_buf1_buf1_5f_3 chain_sd2_buf1_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_sd2_buf1_buf1_5f chain_sd2_buf1_buf1_5f_3 0 5f
Xchain_sd2_buf1_buf2_5f_1 chain_sd2_buf1_buf2_5f_1 a vdd 0 sg13g2_dlygate4sd2_1
Xchain_sd2_buf1_buf2_5f_2 chain_sd2_buf1_buf2_5f_2 chain_sd2_buf1_buf2_5f_1 vdd 0 sg13g2_buf_1
Xchain_sd2_buf1_buf2_5f_3 chain_sd2_buf1_buf2_5f_3 chain_sd2_buf1_buf2_5f_2 vdd 0 sg13g2_buf_2
Cchain_sd2_buf1_buf2_5f chain_sd2_buf1_buf2_5f_3 0 5f
Xchain_sd2_buf2_buf1_5f_1 chain_sd2_buf2_buf1_5f_1 a vdd 0 sg13g2_dlygate4sd2_1
Xchain_sd2_buf2_buf1_5f_2 chain_sd2_buf2_buf1_5f_2 chain_sd2_buf2_buf1_5f_1 vdd 0 sg13g2_buf_2
Xchain_sd2_buf2_buf1_5f_3 chain_sd2_buf2_buf1_5f_3 chain_sd2_buf2_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_sd2_buf2_buf1_5f chain_sd2_buf2_buf1_5f_3 0 5f
Xchain_sd2_buf2_buf2_5f_1 chain_sd2_buf2_buf2_5f_1 a vdd 0 sg13g2_dlygate4sd2_1
Xchain_sd2_buf2_buf2_5f_2 chain_sd2_buf2_buf2_5f_2 chain_sd2_buf2_buf2_5f_1 vdd 0 sg13g2_buf_2
Xchain_sd2_buf2_buf2_5f_3 chain_sd2_buf2_buf2_5f_3 chain_sd2_buf2_buf2_5f_2 vdd 0 sg13g2_buf_2
Cchain_sd2_buf2_buf2_5f chain_sd2_buf2_buf2_5f_3 0 5f
Xchain_sd3_buf1_buf1_5f_1 chain_sd3_buf1_buf1_5f_1 a vdd 0 sg13g2_dlygate4sd3_1
Xchain_sd3_buf1_buf1_5f_2 chain_sd3_buf1_buf1_5f_2 chain_sd3_buf1_buf1_5f_1 vdd 0 sg13g2_buf_1
Xchain_sd3_buf1_buf1_5f_3 chain_sd3_buf1_buf1_5f_3 chain_sd3_buf1_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_sd3_buf1_buf1_5f chain_sd3_buf1_buf1_5f_3 0 5f
Xchain_sd3_buf1_buf2_5f_1 chain_sd3_buf1_buf2_5f_1 a vdd 0 sg13g2_dlygate4sd3_1
Xchain_sd3_buf1_buf2_5f_2 chain_sd3_buf1_buf2_5f_2 chain_sd3_buf1_buf2_5f_1 vdd 0 sg13g2_buf_1
Xchain_sd3_buf1_buf2_5f_3 chain_sd3_buf1_buf2_5f_3 chain_sd3_buf1_buf2_5f_2 vdd 0 sg13g2_buf_2
Cchain_sd3_buf1_buf2_5f chain_sd3_buf1_buf2_5f_3 0 5f
Xchain_sd3_buf2_buf1_5f_1 chain_sd3_buf2_buf1_5f_1 a vdd 0 sg13g2_dlygate4sd3_1
Xchain_sd3_buf2_buf1_5f_2 chain_sd3_buf2_buf1_5f_2 chain_sd3_buf2_buf1_5f_1 vdd 0 sg13g2_buf_2
Xchain_sd3_buf2_buf1_5f_3 chain_sd3_buf2_buf1_5f_3 chain_sd3_buf2_buf1_5f_2 vdd 0 sg13g2_buf_1
Cchain_sd3_buf2_buf1_5f chain_sd3_buf2_buf1_5f_3 0 5f
Xchain_buf1_buf1_buf1_buf1_5f_1 chain_buf1_buf1_buf1_buf1_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_buf1_buf1_5f_2 chain_buf1_buf1_buf1_buf1_5f_2 chain_buf1_buf1_buf1_buf1_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_buf1_buf1_5f_3 chain_buf1_buf1_buf1_buf1_5f_3 chain_buf1_buf1_buf1_buf1_5f_2 vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_buf1_buf1_5f_4 chain_buf1_buf1_buf1_buf1_5f_4 chain_buf1_buf1_buf1_buf1_5f_3 vdd 0 sg13g2_buf_1
Cchain_buf1_buf1_buf1_buf1_5f chain_buf1_buf1_buf1_buf1_5f_4 0 5f
Xchain_buf1_buf1_buf1_buf2_5f_1 chain_buf1_buf1_buf1_buf2_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_buf1_buf2_5f_2 chain_buf1_buf1_buf1_buf2_5f_2 chain_buf1_buf1_buf1_buf2_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_buf1_buf2_5f_3 chain_buf1_buf1_buf1_buf2_5f_3 chain_buf1_buf1_buf1_buf2_5f_2 vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_buf1_buf2_5f_4 chain_buf1_buf1_buf1_buf2_5f_4 chain_buf1_buf1_buf1_buf2_5f_3 vdd 0 sg13g2_buf_2
Cchain_buf1_buf1_buf1_buf2_5f chain_buf1_buf1_buf1_buf2_5f_4 0 5f
Xchain_buf1_buf1_buf2_buf1_5f_1 chain_buf1_buf1_buf2_buf1_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_buf2_buf1_5f_2 chain_buf1_buf1_buf2_buf1_5f_2 chain_buf1_buf1_buf2_buf1_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_buf2_buf1_5f_3 chain_buf1_buf1_buf2_buf1_5f_3 chain_buf1_buf1_buf2_buf1_5f_2 vdd 0 sg13g2_buf_2
Xchain_buf1_buf1_buf2_buf1_5f_4 chain_buf1_buf1_buf2_buf1_5f_4 chain_buf1_buf1_buf2_buf1_5f_3 vdd 0 sg13g2_buf_1
Cchain_buf1_buf1_buf2_buf1_5f chain_buf1_buf1_buf2_buf1_5f_4 0 5f
Xchain_buf1_buf1_buf2_buf2_5f_1 chain_buf1_buf1_buf2_buf2_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_buf2_buf2_5f_2 chain_buf1_buf1_buf2_buf2_5f_2 chain_buf1_buf1_buf2_buf2_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf1_buf1_buf2_buf2_5f_3 chain_buf1_buf1_buf2_buf2_5f_3 chain_buf1_buf1_buf2_buf2_5f_2 vdd 0 sg13g2_buf_2
Xchain_buf1_buf1_buf2_buf2_5f_4 chain_buf1_buf1_buf2_buf2_5f_4 chain_buf1_buf1_buf2_buf2_5f_3 vdd 0 sg13g2_buf_2
Cchain_buf1_buf1_buf2_buf2_5f chain_buf1_buf1_buf2_buf2_5f_4 0 5f
Xchain_buf1_buf2_buf1_buf1_5f_1 chain_buf1_buf2_buf1_buf1_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf2_buf1_buf1_5f_2 chain_buf1_buf2_buf1_buf1_5f_2 chain_buf1_buf2_buf1_buf1_5f_1 vdd 0 sg13g2_buf_2
Xchain_buf1_buf2_buf1_buf1_5f_3 chain_buf1_buf2_buf1_buf1_5f_3 chain_buf1_buf2_buf1_buf1_5f_2 vdd 0 sg13g2_buf_1
Xchain_buf1_buf2_buf1_buf1_5f_4 chain_buf1_buf2_buf1_buf1_5f_4 chain_buf1_buf2_buf1_buf1_5f_3 vdd 0 sg13g2_buf_1
Cchain_buf1_buf2_buf1_buf1_5f chain_buf1_buf2_buf1_buf1_5f_4 0 5f
Xchain_buf1_buf2_buf1_buf2_5f_1 chain_buf1_buf2_buf1_buf2_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf2_buf1_buf2_5f_2 chain_buf1_buf2_buf1_buf2_5f_2 chain_buf1_buf2_buf1_buf2_5f_1 vdd 0 sg13g2_buf_2
Xchain_buf1_buf2_buf1_buf2_5f_3 chain_buf1_buf2_buf1_buf2_5f_3 chain_buf1_buf2_buf1_buf2_5f_2 vdd 0 sg13g2_buf_1
Xchain_buf1_buf2_buf1_buf2_5f_4 chain_buf1_buf2_buf1_buf2_5f_4 chain_buf1_buf2_buf1_buf2_5f_3 vdd 0 sg13g2_buf_2
Cchain_buf1_buf2_buf1_buf2_5f chain_buf1_buf2_buf1_buf2_5f_4 0 5f
Xchain_buf1_buf2_buf2_buf1_5f_1 chain_buf1_buf2_buf2_buf1_5f_1 a vdd 0 sg13g2_buf_1
Xchain_buf1_buf2_buf2_buf1_5f_2 chain_buf1_buf2_buf2_buf1_5f_2 chain_buf1_buf2_buf2_buf1_5f_1 vdd 0 sg13g2_buf_2
Xchain_buf1_buf2_buf2_buf1_5f_3 chain_buf1_buf2_buf2_buf1_5f_3 chain_buf1_buf2_buf2_buf1_5f_2 vdd 0 sg13g2_buf_2
Xchain_buf1_buf2_buf2_buf1_5f_4 chain_buf1_buf2_buf2_buf1_5f_4 chain_buf1_buf2_buf2_buf1_5f_3 vdd 0 sg13g2_buf_1
Cchain_buf1_buf2_buf2_buf1_5f chain_buf1_buf2_buf2_buf1_5f_4 0 5f
Xchain_buf2_buf1_buf1_buf1_5f_1 chain_buf2_buf1_buf1_buf1_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_buf1_buf1_buf1_5f_2 chain_buf2_buf1_buf1_buf1_5f_2 chain_buf2_buf1_buf1_buf1_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf2_buf1_buf1_buf1_5f_3 chain_buf2_buf1_buf1_buf1_5f_3 chain_buf2_buf1_buf1_buf1_5f_2 vdd 0 sg13g2_buf_1
Xchain_buf2_buf1_buf1_buf1_5f_4 chain_buf2_buf1_buf1_buf1_5f_4 chain_buf2_buf1_buf1_buf1_5f_3 vdd 0 sg13g2_buf_1
Cchain_buf2_buf1_buf1_buf1_5f chain_buf2_buf1_buf1_buf1_5f_4 0 5f
Xchain_buf2_buf1_buf1_buf2_5f_1 chain_buf2_buf1_buf1_buf2_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_buf1_buf1_buf2_5f_2 chain_buf2_buf1_buf1_buf2_5f_2 chain_buf2_buf1_buf1_buf2_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf2_buf1_buf1_buf2_5f_3 chain_buf2_buf1_buf1_buf2_5f_3 chain_buf2_buf1_buf1_buf2_5f_2 vdd 0 sg13g2_buf_1
Xchain_buf2_buf1_buf1_buf2_5f_4 chain_buf2_buf1_buf1_buf2_5f_4 chain_buf2_buf1_buf1_buf2_5f_3 vdd 0 sg13g2_buf_2
Cchain_buf2_buf1_buf1_buf2_5f chain_buf2_buf1_buf1_buf2_5f_4 0 5f
Xchain_buf2_buf1_buf2_buf1_5f_1 chain_buf2_buf1_buf2_buf1_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_buf1_buf2_buf1_5f_2 chain_buf2_buf1_buf2_buf1_5f_2 chain_buf2_buf1_buf2_buf1_5f_1 vdd 0 sg13g2_buf_1
Xchain_buf2_buf1_buf2_buf1_5f_3 chain_buf2_buf1_buf2_buf1_5f_3 chain_buf2_buf1_buf2_buf1_5f_2 vdd 0 sg13g2_buf_2
Xchain_buf2_buf1_buf2_buf1_5f_4 chain_buf2_buf1_buf2_buf1_5f_4 chain_buf2_buf1_buf2_buf1_5f_3 vdd 0 sg13g2_buf_1
Cchain_buf2_buf1_buf2_buf1_5f chain_buf2_buf1_buf2_buf1_5f_4 0 5f
Xchain_buf2_buf2_buf1_buf1_5f_1 chain_buf2_buf2_buf1_buf1_5f_1 a vdd 0 sg13g2_buf_2
Xchain_buf2_buf2_buf1_buf1_5f_2 chain_buf2_buf2_buf1_buf1_5f_2 chain_buf2_buf2_buf1_buf1_5f_1 vdd 0 sg13g2_buf_2
Xchain_buf2_buf2_buf1_buf1_5f_3 chain_buf2_buf2_buf1_buf1_5f_3 chain_buf2_buf2_buf1_buf1_5f_2 vdd 0 sg13g2_buf_1
Xchain_buf2_buf2_buf1_buf1_5f_4 chain_buf2_buf2_buf1_buf1_5f_4 chain_buf2_buf2_buf1_buf1_5f_3 vdd 0 sg13g2_buf_1
Cchain_buf2_buf2_buf1_buf1_5f chain_buf2_buf2_buf1_buf1_5f_4 0 5f

.tran 10p 13n 0 100p

* DELAY, 50 % TO 50 %
.meas tran dlys2_1_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(x_dlys2_1) val={0.5*vdd} td=3.5n rise=1
.meas tran dlys2_1_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(x_dlys2_1) val={0.5*vdd} td=8.5n fall=1
.meas tran dlys4_1_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(x_dlys4_1) val={0.5*vdd} td=3.5n rise=1
.meas tran dlys4_1_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(x_dlys4_1) val={0.5*vdd} td=8.5n fall=1
.meas tran pdly2_1_s0_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(x_pdly2_1_s0) val={0.5*vdd} td=3.5n rise=1
.meas tran pdly2_1_s0_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(x_pdly2_1_s0) val={0.5*vdd} td=8.5n fall=1
.meas tran pdly2_1_s1_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(x_pdly2_1_s1) val={0.5*vdd} td=3.5n rise=1
.meas tran pdly2_1_s1_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(x_pdly2_1_s1) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_5f_1) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_5f_1) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_5f_1) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_5f_1) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd1_5f_1) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd1_5f_1) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd2_5f_1) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd2_5f_1) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd3_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd3_5f_1) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd3_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd3_5f_1) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf1_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf1_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf2_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf2_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_sd1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_sd1_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_sd1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_sd1_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_sd2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_sd2_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_sd2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_sd2_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_sd3_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_sd3_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_sd3_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_sd3_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_buf1_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_buf1_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_buf2_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_buf2_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_sd1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_sd1_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_sd1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_sd1_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_sd2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_sd2_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_sd2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_sd2_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_sd3_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_sd3_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_sd3_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_sd3_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd1_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd1_buf1_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd1_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd1_buf1_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd1_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd1_buf2_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd1_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd1_buf2_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd1_sd1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd1_sd1_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd1_sd1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd1_sd1_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd1_sd2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd1_sd2_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd1_sd2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd1_sd2_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd1_sd3_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd1_sd3_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd1_sd3_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd1_sd3_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd2_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd2_buf1_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd2_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd2_buf1_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd2_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd2_buf2_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd2_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd2_buf2_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd2_sd1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd2_sd1_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd2_sd1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd2_sd1_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd2_sd2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd2_sd2_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd2_sd2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd2_sd2_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd2_sd3_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd2_sd3_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd2_sd3_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd2_sd3_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd3_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd3_buf1_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd3_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd3_buf1_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd3_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd3_buf2_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd3_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd3_buf2_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd3_sd1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd3_sd1_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd3_sd1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd3_sd1_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd3_sd2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd3_sd2_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd3_sd2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd3_sd2_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd3_sd3_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd3_sd3_5f_2) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd3_sd3_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd3_sd3_5f_2) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf1_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf1_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf1_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf1_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf1_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf1_buf2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf1_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf1_buf2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf1_sd1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf1_sd1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf1_sd1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf1_sd1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf1_sd2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf1_sd2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf1_sd2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf1_sd2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf1_sd3_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf1_sd3_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf1_sd3_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf1_sd3_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf2_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf2_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf2_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf2_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf2_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf2_buf2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf2_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf2_buf2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf2_sd1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf2_sd1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf2_sd1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf2_sd1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf2_sd2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf2_sd2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf2_sd2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf2_sd2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf2_sd3_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf2_sd3_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf2_sd3_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf2_sd3_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_sd1_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_sd1_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_sd1_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_sd1_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_sd1_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_sd1_buf2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_sd1_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_sd1_buf2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_sd2_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_sd2_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_sd2_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_sd2_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_sd2_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_sd2_buf2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_sd2_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_sd2_buf2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_sd3_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_sd3_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_sd3_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_sd3_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_sd3_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_sd3_buf2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_sd3_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_sd3_buf2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_buf1_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_buf1_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_buf1_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_buf1_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_buf1_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_buf1_buf2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_buf1_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_buf1_buf2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_buf1_sd1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_buf1_sd1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_buf1_sd1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_buf1_sd1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_buf1_sd2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_buf1_sd2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_buf1_sd2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_buf1_sd2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_buf1_sd3_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_buf1_sd3_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_buf1_sd3_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_buf1_sd3_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_buf2_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_buf2_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_buf2_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_buf2_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_buf2_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_buf2_buf2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_buf2_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_buf2_buf2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_buf2_sd1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_buf2_sd1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_buf2_sd1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_buf2_sd1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_buf2_sd2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_buf2_sd2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_buf2_sd2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_buf2_sd2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_sd1_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_sd1_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_sd1_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_sd1_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_sd1_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_sd1_buf2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_sd1_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_sd1_buf2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_sd2_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_sd2_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_sd2_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_sd2_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_sd2_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_sd2_buf2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_sd2_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_sd2_buf2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_sd3_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_sd3_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_sd3_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_sd3_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd1_buf1_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd1_buf1_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd1_buf1_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd1_buf1_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd1_buf1_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd1_buf1_buf2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd1_buf1_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd1_buf1_buf2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd1_buf2_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd1_buf2_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd1_buf2_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd1_buf2_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd1_buf2_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd1_buf2_buf2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd1_buf2_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd1_buf2_buf2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd2_buf1_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd2_buf1_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd2_buf1_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd2_buf1_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd2_buf1_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd2_buf1_buf2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd2_buf1_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd2_buf1_buf2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd2_buf2_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd2_buf2_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd2_buf2_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd2_buf2_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd2_buf2_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd2_buf2_buf2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd2_buf2_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd2_buf2_buf2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd3_buf1_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd3_buf1_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd3_buf1_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd3_buf1_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd3_buf1_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd3_buf1_buf2_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd3_buf1_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd3_buf1_buf2_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_sd3_buf2_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_sd3_buf2_buf1_5f_3) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_sd3_buf2_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_sd3_buf2_buf1_5f_3) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf1_buf1_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf1_buf1_buf1_5f_4) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf1_buf1_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf1_buf1_buf1_5f_4) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf1_buf1_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf1_buf1_buf2_5f_4) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf1_buf1_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf1_buf1_buf2_5f_4) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf1_buf2_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf1_buf2_buf1_5f_4) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf1_buf2_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf1_buf2_buf1_5f_4) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf1_buf2_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf1_buf2_buf2_5f_4) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf1_buf2_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf1_buf2_buf2_5f_4) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf2_buf1_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf2_buf1_buf1_5f_4) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf2_buf1_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf2_buf1_buf1_5f_4) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf2_buf1_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf2_buf1_buf2_5f_4) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf2_buf1_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf2_buf1_buf2_5f_4) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf1_buf2_buf2_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf1_buf2_buf2_buf1_5f_4) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf1_buf2_buf2_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf1_buf2_buf2_buf1_5f_4) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_buf1_buf1_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_buf1_buf1_buf1_5f_4) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_buf1_buf1_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_buf1_buf1_buf1_5f_4) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_buf1_buf1_buf2_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_buf1_buf1_buf2_5f_4) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_buf1_buf1_buf2_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_buf1_buf1_buf2_5f_4) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_buf1_buf2_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_buf1_buf2_buf1_5f_4) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_buf1_buf2_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_buf1_buf2_buf1_5f_4) val={0.5*vdd} td=8.5n fall=1
.meas tran chain_buf2_buf2_buf1_buf1_5f_rise trig v(a) val={0.5*vdd} td=3.5n rise=1 targ v(chain_buf2_buf2_buf1_buf1_5f_4) val={0.5*vdd} td=3.5n rise=1
.meas tran chain_buf2_buf2_buf1_buf1_5f_fall trig v(a) val={0.5*vdd} td=8.5n fall=1 targ v(chain_buf2_buf2_buf1_buf1_5f_4) val={0.5*vdd} td=8.5n fall=1

.end
