# A Small Cyclic Cell

## 1. Modes

The cell runs in adder mode and in doubler mode.

### 1.1 Mixed Modes

Table 2 lists the mixed configurations of a 4-bit cell at a 10 MHz clock.

**Table 1** Supply and clock.

Supply	Clock
1.2	10

## 2. Circuits

**Table 2** Configurations of a 4-bit cell (for a 10 MHz clock frequency).

Config.	Number of cycles				Processing Gain dB	Max. data Rate kpbs
	Res. bits	Adder mode	Doubler mode	Total		
8/0	4	8	0	8	9	1250
4/1	4	4	1	5	6	2000
2/2	4	2	2	4	3	2500

The comparators are latched.
