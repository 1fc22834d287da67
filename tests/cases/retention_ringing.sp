retention_ringing: a generator current that alternates in sign at every point
* The same stand-in as retention_known.sp, but the generator's current alternates between
* +5 uA and -5 uA at every microsecond from 1.9 ms on (a breakpoint at each), like the ringing
* of trapezoidal integration. ngspice puts about four points between corners, so about one
* increment in 4.5 reverses: i_gen_flips reads about 0.22, against 0 for a smooth record.
.param trim_code = 3
.param code_sel = {trim_code}
.param vd = 1.2
.param tgt = {(code_sel + 4) * vd / 30}
vdd VDD 0 {vd}
vcode CODE 0 {code_sel}
* the sequencer's entry edge and BOOST's fall as the bench reads them (BYP_N and BOOST crossing
* VDD / 2): the entry at 5.25 us, BOOST's fall 12 us later; the tap SEL inside xgen follows VRET
vhalf VHALF 0 {vd/2}
vbyp BYP_N 0 pwl(0 0 5.25u 0 5.2502u {vd})
vbst BOOST 0 pwl(0 0 5.25u 0 5.2502u {vd} 17.25u {vd} 17.2502u 0)
.subckt selstand VT
rsel VT SEL 1
.ends selstand
xgen VRET selstand
vret VRET 0 {tgt}
vm_gen G 0 0
ig 0 G pwl(0 0 1.899m 0 1900u 5u 1901u -5u 1902u 5u 1903u -5u 1904u 5u 1905u -5u 1906u 5u 
+ 1907u -5u 1908u 5u 1909u -5u 1910u 5u 1911u -5u 1912u 5u 1913u -5u 1914u 5u 1915u -5u 
+ 1916u 5u 1917u -5u 1918u 5u 1919u -5u 1920u 5u 1921u -5u 1922u 5u 1923u -5u 1924u 5u 
+ 1925u -5u 1926u 5u 1927u -5u 1928u 5u 1929u -5u 1930u 5u 1931u -5u 1932u 5u 1933u -5u 
+ 1934u 5u 1935u -5u 1936u 5u 1937u -5u 1938u 5u 1939u -5u 1940u 5u 1941u -5u 1942u 5u 
+ 1943u -5u 1944u 5u 1945u -5u 1946u 5u 1947u -5u 1948u 5u 1949u -5u 1950u 5u 1951u -5u 
+ 1952u 5u 1953u -5u 1954u 5u 1955u -5u 1956u 5u 1957u -5u 1958u 5u 1959u -5u 1960u 5u 
+ 1961u -5u 1962u 5u 1963u -5u 1964u 5u 1965u -5u 1966u 5u 1967u -5u 1968u 5u 1969u -5u 
+ 1970u 5u 1971u -5u 1972u 5u 1973u -5u 1974u 5u 1975u -5u 1976u 5u 1977u -5u 1978u 5u 
+ 1979u -5u 1980u 5u 1981u -5u 1982u 5u 1983u -5u 1984u 5u 1985u -5u 1986u 5u 1987u -5u 
+ 1988u 5u 1989u -5u 1990u 5u 1991u -5u 1992u 5u 1993u -5u 1994u 5u 1995u -5u 1996u 5u 
+ 1997u -5u 1998u 5u 1999u -5u 2000u 5u 2001u -5u 2002u 5u 2003u -5u 2004u 5u 2005u -5u 
+ 2006u 5u 2007u -5u 2008u 5u 2009u -5u 2010u 5u 2011u -5u 2012u 5u 2013u -5u 2014u 5u 
+ 2015u -5u 2016u 5u)
vm_arr A 0 0
ia 0 A 0
rl VRET 0 1meg
