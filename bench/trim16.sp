* trim code 16, static
vtrimhigh trimhigh 0 {vdd}
rtrim4 trimhigh trim4 50
rtrim3 trim3 0 50
rtrim2 trim2 0 50
rtrim1 trim1 0 50
rtrim0 trim0 0 50
