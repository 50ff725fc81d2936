* nominal transfer lines of the datasheet
* both ranges pass through (transfer_tx, vs at transfer_tx at tt), so one trim serves both
* constants from the channel at tt (make transfer)
.param transfer_tx=39 transfer_vx=0.6746 transfer_s0=-0.013032 transfer_s1=-0.044447

* constants made readable to the control scripts
vtransfer_tx transfer_tx 0 {transfer_tx}
vtransfer_vx transfer_vx 0 {transfer_vx}
vtransfer_s0 transfer_s0 0 {transfer_s0}
vtransfer_s1 transfer_s1 0 {transfer_s1}
