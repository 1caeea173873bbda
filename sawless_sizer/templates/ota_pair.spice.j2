* ota_pair, written by `sawless-sizer netlist` from {{ design }}; do not edit
* input pair as {{ pair.fingers }} fingers of {{ pair.finger_w }} um per device in {{ pair.rows }} rows, {{ dummies }} dummy fingers
.subckt ota_pair {{ ports | join(" ") }}
XM1a dp inp tail vss {{ pair.device }} w={{ pair.finger_w }}u l={{ pair.l }}u ng=1 m={{ pair.fingers }}
XM1b dn inn tail vss {{ pair.device }} w={{ pair.finger_w }}u l={{ pair.l }}u ng=1 m={{ pair.fingers }}
XMD vss vss vss vss {{ pair.device }} w={{ pair.finger_w }}u l={{ pair.l }}u ng=1 m={{ dummies }}
.ends ota_pair
