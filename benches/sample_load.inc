* adc input: 1 kohm switch and 2 pf sampling capacitor, kit parts
xrsample vout vsample 0 sky130_fd_pr__res_high_po w=1.41 l=3.4
xcsample1 vsample 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcsample2 vsample 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
