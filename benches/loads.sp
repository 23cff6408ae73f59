* input of a register of the logic, the load on each slice output
.subckt rtl_load in vdd vss
nload_n out in vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ clock or data input of a logic flip-flop
nload_p out in vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ as the n device
cload out vss {cwire*cscale}
.ends rtl_load
