* Trim code 4 (100b) on every comparator, CMOS levels behind 50 ohm

vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0

* comparator 1
rtrim0 trim_low trim0 50
rtrim1 trim_low trim1 50
rtrim2 trim_high trim2 50

* comparator 2
rtrim3 trim_low trim3 50
rtrim4 trim_low trim4 50
rtrim5 trim_high trim5 50

* comparator 3
rtrim6 trim_low trim6 50
rtrim7 trim_low trim7 50
rtrim8 trim_high trim8 50

* comparator 4
rtrim9 trim_low trim9 50
rtrim10 trim_low trim10 50
rtrim11 trim_high trim11 50

* comparator 5
rtrim12 trim_low trim12 50
rtrim13 trim_low trim13 50
rtrim14 trim_high trim14 50

* comparator 6
rtrim15 trim_low trim15 50
rtrim16 trim_low trim16 50
rtrim17 trim_high trim17 50

* comparator 7
rtrim18 trim_low trim18 50
rtrim19 trim_low trim19 50
rtrim20 trim_high trim20 50
