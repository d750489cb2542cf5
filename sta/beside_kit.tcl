# goagelib cells beside the kit's library
#
# Source this file in OpenSTA 3.1.0 to time a design whose flip-flops,
# latches and clock gates come from goagelib and every other cell from the
# kit. It defines two corners, fresh and aged, and reads at each the kit's
# library first and goagelib's second:
#
#   source sta/beside_kit.tcl
#   goagelib_read_libraries KIT_LIBRARY FRESH_LIBRARY AGED_LIBRARY
#   read_verilog design.v
#   link_design top
#   goagelib_check_design
#   read_sdc design.sdc
#   goagelib_report_checks
#
# OpenSTA names each cell from the first library that holds it and times it
# on the last one read at the corner, after matching their timing groups by
# from, to, type, sense, when and sdf_cond. A group with no match is timed on
# the first library's table, so a goagelib arc left out or keyed otherwise
# would be timed at end of life on the kit's fresh table. The reads therefore
# stop with an error on any such warning for a goagelib cell, and
# goagelib_check_design refuses a sequential cell that goagelib doesn't hold.

namespace eval goagelib {
  variable libraries {}
}

# Read one library at a corner and return what OpenSTA printed
proc goagelib_read_liberty {corner path} {
  if {![file readable $path]} {
    error "goagelib: library $path can't be read"
  }
  sta::redirect_string_begin
  set failed [catch {read_liberty -corner $corner $path} message]
  set text [sta::redirect_string_end]
  if {$text ne ""} {
    puts -nonewline $text
  }
  if {$failed} {
    error "goagelib: OpenSTA could not read $path at corner $corner: $message"
  }
  return $text
}

# Names of every library read so far
proc goagelib_library_names {} {
  set names {}
  foreach library [get_libs *] {
    lappend names [get_name $library]
  }
  return $names
}

# Read the kit's library, then goagelib's, at one corner
proc goagelib_read_corner {corner kit library} {
  goagelib_read_liberty $corner $kit
  set before [goagelib_library_names]
  set text [goagelib_read_liberty $corner $library]

  # name the library that this read added
  set added {}
  foreach name [goagelib_library_names] {
    if {[lsearch -exact $before $name] < 0} {
      lappend added $name
    }
  }
  if {[llength $added] != 1} {
    error "goagelib: reading $library at corner $corner added [llength $added] libraries, not one"
  }
  set name [lindex $added 0]
  lappend goagelib::libraries $name
  goagelib_judge_warnings $corner $name $text
}

# Refuse every cell of a goagelib library whose groups or ports don't map
proc goagelib_judge_warnings {corner name text} {
  set refused {}
  foreach line [split $text "\n"] {
    if {![regexp {^Warning (\d+): (.*)$} $line -> number message]} {
      continue
    }

    # take a timing group without a match in either direction
    set reason ""
    if {$number == 1111
        && [regexp {^cell (\S+)/(\S+) (.+) timing group (.+) not found in cell (\S+)/\S+\.$} \
              $message -> owner cell arc role other]} {
      if {$owner eq $name} {
        set reason "$cell at corner $corner: goagelib's $role group $arc has no kit group with its keys"
      } elseif {$other eq $name} {
        set reason "$cell at corner $corner: the kit's $role group $arc is left out of goagelib's cell"
      }
    }

    # let a supply port pass, which the kit's cells lack, and refuse a signal port
    if {$number == 1110
        && [regexp {^cell (\S+)/(\S+) port (\S+) not found in cell (\S+)/\S+\.$} $message -> owner cell port other]} {
      if {$owner eq $name && [llength [get_lib_pins -quiet $name/$cell/$port]] > 0} {
        set reason "$cell at corner $corner: goagelib's port $port is not in the kit's cell"
      } elseif {$other eq $name} {
        set reason "$cell at corner $corner: the kit's port $port is not in goagelib's cell"
      }
    }

    # refuse a mapping warning of either kind that the patterns above don't read
    if {$reason eq "" && $number == 1111 && [string first "$name/" $message] >= 0} {
      set reason "at corner $corner, a timing-group warning that this recipe can't read: $message"
    }
    if {$reason eq "" && $number == 1110 && [string first "$name/" $message] >= 0
        && ![regexp {^cell \S+ port \S+ not found in cell \S+\.$} $message]} {
      set reason "at corner $corner, a port warning that this recipe can't read: $message"
    }
    if {$reason ne "" && [lsearch -exact $refused $reason] < 0} {
      lappend refused $reason
    }
  }
  if {[llength $refused] > 0} {
    error "goagelib: refused, since the kit's library would time these at end of life:\n[join $refused \n]"
  }
}

# Define the corners and read every library
proc goagelib_read_libraries {kit fresh aged} {

  # take back a suppression of the two warnings, which would hide a group without a match
  unsuppress_msg 1110 1111
  define_corners fresh aged
  goagelib_read_corner fresh $kit $fresh
  goagelib_read_corner aged $kit $aged
}

# Refuse a sequential instance that no goagelib library holds
proc goagelib_check_design {} {
  set missing {}
  foreach instance [get_cells -hierarchical *] {
    set cell [get_property $instance liberty_cell]
    if {$cell eq ""} {
      continue
    }
    set internal [get_lib_pins -quiet [get_full_name $cell]/* -filter "direction == internal"]
    if {[llength $internal] == 0} {
      continue
    }
    foreach library $goagelib::libraries {
      if {[llength [get_lib_cells -quiet $library/[get_name $cell]]] == 0} {
        lappend missing "[get_full_name $instance] ([get_name $cell]) is not in $library"
      }
    }
  }
  if {[llength $missing] > 0} {
    error "goagelib: refused sequential cells that would be timed fresh at end of life:\n[join $missing \n]"
  }
}

# Report setup at end of life and hold at both corners
proc goagelib_report_checks {args} {
  report_checks -corner aged -path_delay max {*}$args
  report_checks -corner fresh -path_delay min {*}$args
  report_checks -corner aged -path_delay min {*}$args
}
