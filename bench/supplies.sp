* supplies and reference
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vrefsupply refsupply 0 {vddio}
iref refsupply iref {iref}
