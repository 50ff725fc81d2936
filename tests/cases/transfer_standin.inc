* nominal lines matched to the channel stand-ins, kept apart from the product's own constants
.param transfer_tx=35 transfer_vx=0.8222 transfer_s0=-0.013005 transfer_s1=-0.044299
vtransfer_tx transfer_tx 0 {transfer_tx}
vtransfer_vx transfer_vx 0 {transfer_vx}
vtransfer_s0 transfer_s0 0 {transfer_s0}
vtransfer_s1 transfer_s1 0 {transfer_s1}
