* ==========================================================================
* typical_code.inc               typical calibrated code, made by make typical-code
* ==========================================================================
.param typical_code = 24
