* ca_ota open-loop DC gain at vout 0.80 V (rest), with its real load
.csparam first_level=1
.csparam last_level=1
.include $ROOT/benches/ota_gain.inc
.end
