* ----------------------------------------------------------------------------
* scale_one_micron.spice    models with the ngspice and Xyce scale options
* ----------------------------------------------------------------------------

.option scale=1.0u
.options parser scale=1.0u
