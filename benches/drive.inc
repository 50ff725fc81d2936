* static pin drive through bench source impedances
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}

vsupply vdd 0 {vdd}
vreference vref_source 0 1.2
rreference vref_source vref 10
ireference 0 iref 2u
rireference iref 0 1g

* logic levels follow the supply so that supply sweeps keep them at the rail
etrim0 trim0_source 0 vdd 0 {bit(code, 0)}
etrim1 trim1_source 0 vdd 0 {bit(code, 1)}
etrim2 trim2_source 0 vdd 0 {bit(code, 2)}
etrim3 trim3_source 0 vdd 0 {bit(code, 3)}
etrim4 trim4_source 0 vdd 0 {bit(code, 4)}
erange range_source 0 vdd 0 {rng}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
rrange range_source range 1k
