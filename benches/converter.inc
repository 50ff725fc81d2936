* the converter's references at vref = 1.2 V, from the string's design ratios (tools/gen_trim_string.py)
.param converter_vlo=0.197523 converter_vhi=1.120991
vconverter_vlo converter_vlo 0 {converter_vlo}
vconverter_vhi converter_vhi 0 {converter_vhi}
