* rx_term
.end
