* retimer
.end
