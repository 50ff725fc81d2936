conv_noise stand-in: resistor and capacitor pairs of known kT/C for the channel and the comparator
.param poly=1 comparator_noisy=1 comparator_gain=1000

* nominal line and references placed so that 37 c reads midway between vlo and vhi
vtransfer_tx transfer_tx 0 39
vtransfer_vx transfer_vx 0 0.6
vtransfer_s0 transfer_s0 0 -0.013
vtransfer_s1 transfer_s1 0 -0.05
vconverter_vlo converter_vlo 0 0.2
vconverter_vhi converter_vhi 0 1.2

* channel: 50 kohm of its own and 50 kohm of sampling resistor on 0.1 pf
vreference vref 0 0
rchannel vref vout 50k
xrsample vout vsample sampling_resistor
csample vsample 0 0.1p
.subckt sampling_resistor r0 r1
rhead r0 middle 25k noisy={poly}
rbody middle r1 25k noisy={poly}
.ends sampling_resistor

* comparator: 100 kohm on 0.1 pf at its input and a gain of 1000
vplate plate 0 dc 0 ac 1
xcomparator plate comparator
.subckt comparator plate
rinput plate first 100k noisy={comparator_noisy}
cinput first 0 0.1p
esecond second 0 first 0 {comparator_gain}
.ends comparator
