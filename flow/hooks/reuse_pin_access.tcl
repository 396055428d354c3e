# ------------------------------------------------------------------
# reuse_pin_access.tcl : router's first call on global routing's pin access
# ------------------------------------------------------------------

# Global routing ran pin access and left the access points in the database, so the first
# call of the router skips it. A later call follows antenna repair, whose new diodes have no
# access points, and runs it again. The flow's own script calls the router by name.
if {[info procs bq_detailed_route] eq ""} {
    rename detailed_route bq_detailed_route
    proc detailed_route {args} {
        if {[info exists ::bq_pin_access_reused]} {
            return [bq_detailed_route {*}$args]
        }
        set ::bq_pin_access_reused 1
        return [bq_detailed_route -no_pin_access {*}$args]
    }
}
