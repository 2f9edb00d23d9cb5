* rx_idle.inc: receive controls held low (transmit), through 200 ohm, and the receiver's supply
Rkeep keep 0 200
Rrestore restore 0 200
Rrx_on rx_on 0 200
Vrxsup rxsup 0 {vdd}
