* rodac register program of the closed-loop decks
* the including deck sets vdd, tref, ref_delay, edge_rise, m, band, fine, gain and test

.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}

* reset, then one register write a cycle: DIV, BAND, FINE_L, FINE_H, GAIN, TEST and CTRL (enable);
* the bus then reads COUNT
.param data0={m} data1={band} data2={fine - 256 * floor(fine / 256)} data3={floor(fine / 256)} data4={gain}
+ data5={test} data6=1 data7=0
.param addr0=1 addr1=3 addr2=4 addr3=5 addr4=7 addr5=8 addr6=0 addr7=6
.param write0={ref_delay + 2.5 * tref} write1={write0 + tref} write2={write1 + tref} write3={write2 + tref}
+ write4={write3 + tref} write5={write4 + tref} write6={write5 + tref} write7={write6 + tref}
* the logic's reset synchronizer holds the registers for two reference edges after RST_N rises, so
* RST_N rises half a cycle in and the first write lands on edge 3
vrst src_rst 0 pwl(0 0 {ref_delay + 0.5 * tref} 0 {ref_delay + 0.5 * tref + edge_rise} {vdd})
rrst src_rst RST_N 50
vwe src_we 0 pwl(0 0 {write0} 0 {write0 + edge_rise} {vdd} {write7} {vdd} {write7 + edge_rise} 0)
rwe src_we REG_WE 50
va0 src_a0 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(addr0, 1)}
+ {write1} {vdd * bit(addr0, 1)} {write1 + edge_rise} {vdd * bit(addr1, 1)}
+ {write2} {vdd * bit(addr1, 1)} {write2 + edge_rise} {vdd * bit(addr2, 1)}
+ {write3} {vdd * bit(addr2, 1)} {write3 + edge_rise} {vdd * bit(addr3, 1)}
+ {write4} {vdd * bit(addr3, 1)} {write4 + edge_rise} {vdd * bit(addr4, 1)}
+ {write5} {vdd * bit(addr4, 1)} {write5 + edge_rise} {vdd * bit(addr5, 1)}
+ {write6} {vdd * bit(addr5, 1)} {write6 + edge_rise} {vdd * bit(addr6, 1)}
+ {write7} {vdd * bit(addr6, 1)} {write7 + edge_rise} {vdd * bit(addr7, 1)})
ra0 src_a0 REG_ADDR0 50
va1 src_a1 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(addr0, 2)}
+ {write1} {vdd * bit(addr0, 2)} {write1 + edge_rise} {vdd * bit(addr1, 2)}
+ {write2} {vdd * bit(addr1, 2)} {write2 + edge_rise} {vdd * bit(addr2, 2)}
+ {write3} {vdd * bit(addr2, 2)} {write3 + edge_rise} {vdd * bit(addr3, 2)}
+ {write4} {vdd * bit(addr3, 2)} {write4 + edge_rise} {vdd * bit(addr4, 2)}
+ {write5} {vdd * bit(addr4, 2)} {write5 + edge_rise} {vdd * bit(addr5, 2)}
+ {write6} {vdd * bit(addr5, 2)} {write6 + edge_rise} {vdd * bit(addr6, 2)}
+ {write7} {vdd * bit(addr6, 2)} {write7 + edge_rise} {vdd * bit(addr7, 2)})
ra1 src_a1 REG_ADDR1 50
va2 src_a2 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(addr0, 4)}
+ {write1} {vdd * bit(addr0, 4)} {write1 + edge_rise} {vdd * bit(addr1, 4)}
+ {write2} {vdd * bit(addr1, 4)} {write2 + edge_rise} {vdd * bit(addr2, 4)}
+ {write3} {vdd * bit(addr2, 4)} {write3 + edge_rise} {vdd * bit(addr3, 4)}
+ {write4} {vdd * bit(addr3, 4)} {write4 + edge_rise} {vdd * bit(addr4, 4)}
+ {write5} {vdd * bit(addr4, 4)} {write5 + edge_rise} {vdd * bit(addr5, 4)}
+ {write6} {vdd * bit(addr5, 4)} {write6 + edge_rise} {vdd * bit(addr6, 4)}
+ {write7} {vdd * bit(addr6, 4)} {write7 + edge_rise} {vdd * bit(addr7, 4)})
ra2 src_a2 REG_ADDR2 50
va3 src_a3 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(addr0, 8)}
+ {write1} {vdd * bit(addr0, 8)} {write1 + edge_rise} {vdd * bit(addr1, 8)}
+ {write2} {vdd * bit(addr1, 8)} {write2 + edge_rise} {vdd * bit(addr2, 8)}
+ {write3} {vdd * bit(addr2, 8)} {write3 + edge_rise} {vdd * bit(addr3, 8)}
+ {write4} {vdd * bit(addr3, 8)} {write4 + edge_rise} {vdd * bit(addr4, 8)}
+ {write5} {vdd * bit(addr4, 8)} {write5 + edge_rise} {vdd * bit(addr5, 8)}
+ {write6} {vdd * bit(addr5, 8)} {write6 + edge_rise} {vdd * bit(addr6, 8)}
+ {write7} {vdd * bit(addr6, 8)} {write7 + edge_rise} {vdd * bit(addr7, 8)})
ra3 src_a3 REG_ADDR3 50
vwd0 src_wd0 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 1)}
+ {write1} {vdd * bit(data0, 1)} {write1 + edge_rise} {vdd * bit(data1, 1)}
+ {write2} {vdd * bit(data1, 1)} {write2 + edge_rise} {vdd * bit(data2, 1)}
+ {write3} {vdd * bit(data2, 1)} {write3 + edge_rise} {vdd * bit(data3, 1)}
+ {write4} {vdd * bit(data3, 1)} {write4 + edge_rise} {vdd * bit(data4, 1)}
+ {write5} {vdd * bit(data4, 1)} {write5 + edge_rise} {vdd * bit(data5, 1)}
+ {write6} {vdd * bit(data5, 1)} {write6 + edge_rise} {vdd * bit(data6, 1)}
+ {write7} {vdd * bit(data6, 1)} {write7 + edge_rise} {vdd * bit(data7, 1)})
rwd0 src_wd0 REG_WDATA0 50
vwd1 src_wd1 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 2)}
+ {write1} {vdd * bit(data0, 2)} {write1 + edge_rise} {vdd * bit(data1, 2)}
+ {write2} {vdd * bit(data1, 2)} {write2 + edge_rise} {vdd * bit(data2, 2)}
+ {write3} {vdd * bit(data2, 2)} {write3 + edge_rise} {vdd * bit(data3, 2)}
+ {write4} {vdd * bit(data3, 2)} {write4 + edge_rise} {vdd * bit(data4, 2)}
+ {write5} {vdd * bit(data4, 2)} {write5 + edge_rise} {vdd * bit(data5, 2)}
+ {write6} {vdd * bit(data5, 2)} {write6 + edge_rise} {vdd * bit(data6, 2)}
+ {write7} {vdd * bit(data6, 2)} {write7 + edge_rise} {vdd * bit(data7, 2)})
rwd1 src_wd1 REG_WDATA1 50
vwd2 src_wd2 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 4)}
+ {write1} {vdd * bit(data0, 4)} {write1 + edge_rise} {vdd * bit(data1, 4)}
+ {write2} {vdd * bit(data1, 4)} {write2 + edge_rise} {vdd * bit(data2, 4)}
+ {write3} {vdd * bit(data2, 4)} {write3 + edge_rise} {vdd * bit(data3, 4)}
+ {write4} {vdd * bit(data3, 4)} {write4 + edge_rise} {vdd * bit(data4, 4)}
+ {write5} {vdd * bit(data4, 4)} {write5 + edge_rise} {vdd * bit(data5, 4)}
+ {write6} {vdd * bit(data5, 4)} {write6 + edge_rise} {vdd * bit(data6, 4)}
+ {write7} {vdd * bit(data6, 4)} {write7 + edge_rise} {vdd * bit(data7, 4)})
rwd2 src_wd2 REG_WDATA2 50
vwd3 src_wd3 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 8)}
+ {write1} {vdd * bit(data0, 8)} {write1 + edge_rise} {vdd * bit(data1, 8)}
+ {write2} {vdd * bit(data1, 8)} {write2 + edge_rise} {vdd * bit(data2, 8)}
+ {write3} {vdd * bit(data2, 8)} {write3 + edge_rise} {vdd * bit(data3, 8)}
+ {write4} {vdd * bit(data3, 8)} {write4 + edge_rise} {vdd * bit(data4, 8)}
+ {write5} {vdd * bit(data4, 8)} {write5 + edge_rise} {vdd * bit(data5, 8)}
+ {write6} {vdd * bit(data5, 8)} {write6 + edge_rise} {vdd * bit(data6, 8)}
+ {write7} {vdd * bit(data6, 8)} {write7 + edge_rise} {vdd * bit(data7, 8)})
rwd3 src_wd3 REG_WDATA3 50
vwd4 src_wd4 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 16)}
+ {write1} {vdd * bit(data0, 16)} {write1 + edge_rise} {vdd * bit(data1, 16)}
+ {write2} {vdd * bit(data1, 16)} {write2 + edge_rise} {vdd * bit(data2, 16)}
+ {write3} {vdd * bit(data2, 16)} {write3 + edge_rise} {vdd * bit(data3, 16)}
+ {write4} {vdd * bit(data3, 16)} {write4 + edge_rise} {vdd * bit(data4, 16)}
+ {write5} {vdd * bit(data4, 16)} {write5 + edge_rise} {vdd * bit(data5, 16)}
+ {write6} {vdd * bit(data5, 16)} {write6 + edge_rise} {vdd * bit(data6, 16)}
+ {write7} {vdd * bit(data6, 16)} {write7 + edge_rise} {vdd * bit(data7, 16)})
rwd4 src_wd4 REG_WDATA4 50
vwd5 src_wd5 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 32)}
+ {write1} {vdd * bit(data0, 32)} {write1 + edge_rise} {vdd * bit(data1, 32)}
+ {write2} {vdd * bit(data1, 32)} {write2 + edge_rise} {vdd * bit(data2, 32)}
+ {write3} {vdd * bit(data2, 32)} {write3 + edge_rise} {vdd * bit(data3, 32)}
+ {write4} {vdd * bit(data3, 32)} {write4 + edge_rise} {vdd * bit(data4, 32)}
+ {write5} {vdd * bit(data4, 32)} {write5 + edge_rise} {vdd * bit(data5, 32)}
+ {write6} {vdd * bit(data5, 32)} {write6 + edge_rise} {vdd * bit(data6, 32)}
+ {write7} {vdd * bit(data6, 32)} {write7 + edge_rise} {vdd * bit(data7, 32)})
rwd5 src_wd5 REG_WDATA5 50
vwd6 src_wd6 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 64)}
+ {write1} {vdd * bit(data0, 64)} {write1 + edge_rise} {vdd * bit(data1, 64)}
+ {write2} {vdd * bit(data1, 64)} {write2 + edge_rise} {vdd * bit(data2, 64)}
+ {write3} {vdd * bit(data2, 64)} {write3 + edge_rise} {vdd * bit(data3, 64)}
+ {write4} {vdd * bit(data3, 64)} {write4 + edge_rise} {vdd * bit(data4, 64)}
+ {write5} {vdd * bit(data4, 64)} {write5 + edge_rise} {vdd * bit(data5, 64)}
+ {write6} {vdd * bit(data5, 64)} {write6 + edge_rise} {vdd * bit(data6, 64)}
+ {write7} {vdd * bit(data6, 64)} {write7 + edge_rise} {vdd * bit(data7, 64)})
rwd6 src_wd6 REG_WDATA6 50
vwd7 src_wd7 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 128)}
+ {write1} {vdd * bit(data0, 128)} {write1 + edge_rise} {vdd * bit(data1, 128)}
+ {write2} {vdd * bit(data1, 128)} {write2 + edge_rise} {vdd * bit(data2, 128)}
+ {write3} {vdd * bit(data2, 128)} {write3 + edge_rise} {vdd * bit(data3, 128)}
+ {write4} {vdd * bit(data3, 128)} {write4 + edge_rise} {vdd * bit(data4, 128)}
+ {write5} {vdd * bit(data4, 128)} {write5 + edge_rise} {vdd * bit(data5, 128)}
+ {write6} {vdd * bit(data5, 128)} {write6 + edge_rise} {vdd * bit(data6, 128)}
+ {write7} {vdd * bit(data6, 128)} {write7 + edge_rise} {vdd * bit(data7, 128)})
rwd7 src_wd7 REG_WDATA7 50
