# Margin search too slow at the slow corner

## Symptom
The first margin search bisected between a low and a high code held in two's complement, with the midpoint taken as their sum shifted right. Through the OpenROAD flow it missed setup at the slow corner (ss, -40 C, 1.60 V, 5% derate) by 4.34 ns. The worst path ran 9.6 ns from the low bound's flip-flop to a MAG flip-flop.

## Cause
Three 5-bit adders sat in series between the flip-flops: the midpoint of the current bounds, the midpoint of the next bounds once DOUT had chosen one, and the negation that turns a negative code into MAG. Yosys mapped them to full-adder cells, which take about 1 ns each at that corner, so the chain needed about twice the 5 ns period.

## Fix
The codes are now held offset by 16 and the five bisection reads are a successive approximation: each read keeps or clears the bit under trial and sets the next one. The next probe for either value of DOUT is made from the registers with plain gates and one 4-bit increment for MAG, and DOUT only selects between the two. The register-to-register paths then met at the slow corner, and the outputs became the worst paths (note on the output budget at the slow corner).

## Runs
The figures come from development runs of flow/run.py with the first RTL, before commit f85ead2.
