* signed code from the deck parameter trim, -15 to 15
.func trimbit(code, weight) {floor(abs(code)/weight) - 2*floor(abs(code)/(2*weight))}
etrim0 trim0_level 0 vdd 0 {trimbit(trim, 1)}
rtrim0 trim0_level trim0 1k
etrim1 trim1_level 0 vdd 0 {trimbit(trim, 2)}
rtrim1 trim1_level trim1 1k
etrim2 trim2_level 0 vdd 0 {trimbit(trim, 4)}
rtrim2 trim2_level trim2 1k
etrim3 trim3_level 0 vdd 0 {trimbit(trim, 8)}
rtrim3 trim3_level trim3 1k
etrim4 trim4_level 0 vdd 0 {trim < 0 ? 1 : 0}
rtrim4 trim4_level trim4 1k
