* Honlo tank load of the top level

* Buffer on both tank nodes with its divider-side load
xbuffer vdd 0 en outp outn lo lob honlo_buffer
xload_lo lo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xload_lob lob 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
