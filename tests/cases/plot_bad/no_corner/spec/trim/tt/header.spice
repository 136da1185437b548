tt
.temp 27
