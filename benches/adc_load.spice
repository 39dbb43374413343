* ==============================================================================
* adc_load.spice
* ADC load and output balun
* ==============================================================================
cadcp outp 0 2p
cadcn outn 0 2p
xbo dout cout outp outn kaht_balun
rdout dout 0 1e10
rcout cout 0 1e10
