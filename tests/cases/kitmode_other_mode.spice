kit mode case: a deck that selects another compatibility mode
.control
set ngbehavior=ps
.endc
.end
