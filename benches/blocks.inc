* Every block of the ADC. signoff supplies the listed leaf cells in place of their files.
.include ../circuits/ladder.sp
.include ../circuits/comparator.sp
.include ../circuits/bias.sp
.include ../circuits/clkgate.sp
.include ../circuits/core.sp
.include ../build/encoder.sp
.include ../circuits/lapseflash.sp
