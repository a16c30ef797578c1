* constants in the spellings the reader accepts
.PARAM Slope=360u
.param gain_typical = 2 ; inline comment
.param tail_nominal=0.01m $ inline comment
.param unused={slope*2}
.param scale=1meg
