* ca_ota open-loop DC gain at vout 0.55 and 0.30 V, with its real load
.csparam first_level=2
.csparam last_level=3
.include $ROOT/benches/ota_gain.inc
.end
