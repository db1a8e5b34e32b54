# Start state pinning the butterfly ramps

## Symptom
In the tpw bench's trip mode, with both lines at the supply under full WWL
(a state that the hs_snm rows show leaves sf 1.95 V with no margin), the
held lobe read over 1,000 mV.

## Cause
The deck set the cells' start state with `.ic`, which also applies to the
operating point of each later transient. The backward butterfly ramp forces
QB low from its first point, while `.ic` held Q at 0, so the curve began at
(0, 0), in the middle of the plot, and the lobe was read to that point.

## Fix
The start state is given by `.nodeset`, which guides the first operating
point of each analysis without holding it. The forcing ramps then start
from the state they force.
