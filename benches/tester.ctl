let freq_hz = real(frequency)
let pout_dbm = db(v(outp) - v(outn)) - 33.98
let s11_db = db(2*(v(srcp) - v(srcn))/v(vin) - 1)
