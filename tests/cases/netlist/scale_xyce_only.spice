* ----------------------------------------------------------------------------
* scale_xyce_only.spice    models with only the Xyce scale option
* ----------------------------------------------------------------------------

.options parser scale=1.0u
