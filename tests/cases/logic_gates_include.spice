.include "decoder_pair.spice"
