* The cells of bench ratio
* bias_gen
* ctat_src
* ref_src
