bench with a field left over
.param rseg=@rseg@ rin=@rin@
.end
