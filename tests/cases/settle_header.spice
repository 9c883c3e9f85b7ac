* header of the stub runs, which no simulator reads
.temp 25
