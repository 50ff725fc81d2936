* noise stand-in: 1 kohm into the 2 pf sampling capacitor, whose integrated noise is kT/C
.param vdd=1.8
xdut vdd 0 vref iref trim0 trim1 trim2 trim3 trim4 range vout standin
.subckt standin vdd vss vref iref trim0 trim1 trim2 trim3 trim4 range vout
rout vref vout 1meg
.ends standin
rsample vout vsample 1k
csample vsample 0 2p
