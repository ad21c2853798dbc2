* The cells of bench tsweep
* ms_osc, extracted by Magic
