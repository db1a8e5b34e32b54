# Searched code fails after a supply or temperature rise

## Symptom
In the drift run at sf, code 6 searched fresh at 1.4 V 0 C has a half-select
mean - 4 sigma of 27.4 mV at 1.55 V 0 C and 38.0 mV at 1.4 V 55 C, with a 50 mV
shift. Code 5 searched at 1.4 V 85 C falls to 31.3 mV at 1.5 V 85 C.

## Cause
The search stops at the highest code at which the replica holds. At the
searched code the core sits 10 to 26 mV above the 40 mV limit where that code
was measured (1.4 V 85 C and 1.4 V 0 C). At a fixed code the half-select SNM
falls by 25 to 50 mV for each 0.15 V of supply and by about 0.4 mV/C, so a
small rise uses up that margin.

## Fix
No circuit change. The datasheet asks for a new search when the supply has
risen by more than 0.05 V or the temperature by more than 30 C since the last
one. Falls of supply or temperature, and aging up to 50 mV, need none.

The controller has since taken one guard step off every pick, and the
re-search bounds are set from joint rises of supply and temperature (see
"Searched code fails after a joint rise of supply and temperature").
