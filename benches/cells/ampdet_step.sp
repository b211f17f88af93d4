* ampdet_step: spiloc_ampdet's RISING after amplitude steps -- the table in its header.
* Ideal differential 4 GHz sines on TP/TN (0 V DC, peak a side = v(a), stepped in 2 ns), IB an
* ideal 20 uA, CLK 62.5 MHz (REF/2, rising edges at 8 + 16 k ns), one transient of 18 cases of
* 144 ns each. Case i starts at t_i = 24 + 144 (i - 1) ns: SAMPLE high for 4 CLK cycles (t_i + 2 to
* t_i + 66 ns; the first case from t = 0) copies the present peak to the hold; RISING is read after
* the edge at t_i + 80 (base: same amplitude, must be 0), the amplitude steps at t_i + 84 ns, and
* RISING is read after the edge at t_i + 128 ns (42 ns after the step: rise).
* Cases (peak a side, V; expected RISING for a share s of 2.5 %):
*    1  0.5000 -> 0.5075  (+1.5 %)  expect 0
*    2  0.5075 -> 0.5176  (+2.0 %)  expect 0
*    3  0.5176 -> 0.5332  (+3.0 %)  expect 1
*    4  0.5332 -> 0.5518  (+3.5 %)  expect 1
*    5  0.5518 -> 0.5518  (+0.0 %)  expect 0
*    6  0.5518 -> 0.9000  (+63.1 %)  expect 1
*    7  0.9000 -> 0.9135  (+1.5 %)  expect 0
*    8  0.9135 -> 0.9318  (+2.0 %)  expect 0
*    9  0.9318 -> 0.9597  (+3.0 %)  expect 1
*   10  0.9597 -> 0.9933  (+3.5 %)  expect 1
*   11  0.9933 -> 0.8500  (-14.4 %)  expect 0
*   12  0.8500 -> 1.3600  (+60.0 %)  expect 1
*   13  1.3600 -> 1.3804  (+1.5 %)  expect 0
*   14  1.3804 -> 1.4080  (+2.0 %)  expect 0
*   15  1.4080 -> 1.4502  (+3.0 %)  expect 1
*   16  1.4502 -> 1.5010  (+3.5 %)  expect 1
*   17  1.5010 -> 1.4500  (-3.4 %)  expect 0
*   18  1.4500 -> 0.5000  (-65.5 %)  expect 0
* Prints base01..base18 and rise01..rise18 (V on RISING, read 8 ns after the edge), then
* wrong = the number of reads that differ from the expectation, and cases.
* Run: python3 benches/cells/run_cell_decks.py --corner tt|ss|ff benches/cells/ampdet_step.sp
.include cells/spiloc_ampdet.spice
VDD VDD 0 {vdd}
IIB VDD IB 20u
VA A 0 PWL(0 0.5 108n 0.50000 110n 0.50750 252n 0.50750 254n 0.51765 396n 0.51765 398n 0.53318 540n 0.53318 542n 0.55184 684n 0.55184 686n 0.55184 828n 0.55184 830n 0.90000 972n 0.90000 974n 0.91350 1116n 0.91350 1118n 0.93177 1260n 0.93177 1262n 0.95972 1404n 0.95972 1406n 0.99331 1548n 0.99331 1550n 0.85000 1692n 0.85000 1694n 1.36000 1836n 1.36000 1838n 1.38040 1980n 1.38040 1982n 1.40801 2124n 1.40801 2126n 1.45025 2268n 1.45025 2270n 1.50101 2412n 1.50101 2414n 1.45000 2556n 1.45000 2558n 0.50000)
BTP TP 0 V = v(a)*sin(2*pi*4e9*time)
BTN TN 0 V = -v(a)*sin(2*pi*4e9*time)
VCLK CLK 0 PULSE(0 {vdd} 8n 50p 50p 7.95n 16n)
VS SAMPLE 0 PWL(0 {vdd} 90n {vdd} 90.1n 0 169.9n 0 170n {vdd} 234n {vdd} 234.1n 0 313.9n 0 314n {vdd} 378n {vdd} 378.1n 0 457.9n 0 458n {vdd} 522n {vdd} 522.1n 0 601.9n 0 602n {vdd} 666n {vdd} 666.1n 0 745.9n 0 746n {vdd} 810n {vdd} 810.1n 0 889.9n 0 890n {vdd} 954n {vdd} 954.1n 0 1033.9n 0 1034n {vdd} 1098n {vdd} 1098.1n 0 1177.9n 0 1178n {vdd} 1242n {vdd} 1242.1n 0 1321.9n 0 1322n {vdd} 1386n {vdd} 1386.1n 0 1465.9n 0 1466n {vdd} 1530n {vdd} 1530.1n 0 1609.9n 0 1610n {vdd} 1674n {vdd} 1674.1n 0 1753.9n 0 1754n {vdd} 1818n {vdd} 1818.1n 0 1897.9n 0 1898n {vdd} 1962n {vdd} 1962.1n 0 2041.9n 0 2042n {vdd} 2106n {vdd} 2106.1n 0 2185.9n 0 2186n {vdd} 2250n {vdd} 2250.1n 0 2329.9n 0 2330n {vdd} 2394n {vdd} 2394.1n 0 2473.9n 0 2474n {vdd} 2538n {vdd} 2538.1n 0)
CR RISING 0 10f
X1 VDD 0 TP TN CLK SAMPLE RISING IB spiloc_ampdet
.options method=trap
.control
set num_threads=1
tran 5p 2616n 0 5p

meas tran base01 find v(rising) at=112n
meas tran rise01 find v(rising) at=160n
meas tran base02 find v(rising) at=256n
meas tran rise02 find v(rising) at=304n
meas tran base03 find v(rising) at=400n
meas tran rise03 find v(rising) at=448n
meas tran base04 find v(rising) at=544n
meas tran rise04 find v(rising) at=592n
meas tran base05 find v(rising) at=688n
meas tran rise05 find v(rising) at=736n
meas tran base06 find v(rising) at=832n
meas tran rise06 find v(rising) at=880n
meas tran base07 find v(rising) at=976n
meas tran rise07 find v(rising) at=1024n
meas tran base08 find v(rising) at=1120n
meas tran rise08 find v(rising) at=1168n
meas tran base09 find v(rising) at=1264n
meas tran rise09 find v(rising) at=1312n
meas tran base10 find v(rising) at=1408n
meas tran rise10 find v(rising) at=1456n
meas tran base11 find v(rising) at=1552n
meas tran rise11 find v(rising) at=1600n
meas tran base12 find v(rising) at=1696n
meas tran rise12 find v(rising) at=1744n
meas tran base13 find v(rising) at=1840n
meas tran rise13 find v(rising) at=1888n
meas tran base14 find v(rising) at=1984n
meas tran rise14 find v(rising) at=2032n
meas tran base15 find v(rising) at=2128n
meas tran rise15 find v(rising) at=2176n
meas tran base16 find v(rising) at=2272n
meas tran rise16 find v(rising) at=2320n
meas tran base17 find v(rising) at=2416n
meas tran rise17 find v(rising) at=2464n
meas tran base18 find v(rising) at=2560n
meas tran rise18 find v(rising) at=2608n
let vv = v(vdd)[0]
let wrong = 0
let wrong = wrong + ((base01 gt vv/2) ne 0)
let wrong = wrong + ((rise01 gt vv/2) ne 0)
let wrong = wrong + ((base02 gt vv/2) ne 0)
let wrong = wrong + ((rise02 gt vv/2) ne 0)
let wrong = wrong + ((base03 gt vv/2) ne 0)
let wrong = wrong + ((rise03 gt vv/2) ne 1)
let wrong = wrong + ((base04 gt vv/2) ne 0)
let wrong = wrong + ((rise04 gt vv/2) ne 1)
let wrong = wrong + ((base05 gt vv/2) ne 0)
let wrong = wrong + ((rise05 gt vv/2) ne 0)
let wrong = wrong + ((base06 gt vv/2) ne 0)
let wrong = wrong + ((rise06 gt vv/2) ne 1)
let wrong = wrong + ((base07 gt vv/2) ne 0)
let wrong = wrong + ((rise07 gt vv/2) ne 0)
let wrong = wrong + ((base08 gt vv/2) ne 0)
let wrong = wrong + ((rise08 gt vv/2) ne 0)
let wrong = wrong + ((base09 gt vv/2) ne 0)
let wrong = wrong + ((rise09 gt vv/2) ne 1)
let wrong = wrong + ((base10 gt vv/2) ne 0)
let wrong = wrong + ((rise10 gt vv/2) ne 1)
let wrong = wrong + ((base11 gt vv/2) ne 0)
let wrong = wrong + ((rise11 gt vv/2) ne 0)
let wrong = wrong + ((base12 gt vv/2) ne 0)
let wrong = wrong + ((rise12 gt vv/2) ne 1)
let wrong = wrong + ((base13 gt vv/2) ne 0)
let wrong = wrong + ((rise13 gt vv/2) ne 0)
let wrong = wrong + ((base14 gt vv/2) ne 0)
let wrong = wrong + ((rise14 gt vv/2) ne 0)
let wrong = wrong + ((base15 gt vv/2) ne 0)
let wrong = wrong + ((rise15 gt vv/2) ne 1)
let wrong = wrong + ((base16 gt vv/2) ne 0)
let wrong = wrong + ((rise16 gt vv/2) ne 1)
let wrong = wrong + ((base17 gt vv/2) ne 0)
let wrong = wrong + ((rise17 gt vv/2) ne 0)
let wrong = wrong + ((base18 gt vv/2) ne 0)
let wrong = wrong + ((rise18 gt vv/2) ne 0)
echo "cases = 18"
echo "wrong = $&wrong"
.endc
