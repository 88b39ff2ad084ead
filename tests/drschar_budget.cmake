# fails when a dry run of drschar would start more ngspice processes than arcs times corners
if(DEFINED REPORT)
  file(READ ${REPORT} output)
else()
  execute_process(COMMAND ${DRSCHAR} --config ${CONFIG} --dry-run
    OUTPUT_VARIABLE output ERROR_VARIABLE errors RESULT_VARIABLE status)
  if(NOT status EQUAL 0)
    message(FATAL_ERROR "drschar --dry-run failed: ${errors}")
  endif()
endif()

foreach(key processes arcs corners)
  if(NOT output MATCHES "(^|\n)${key} ([0-9]+)\n")
    message(FATAL_ERROR "the dry run printed no '${key}' line")
  endif()
  set(${key} ${CMAKE_MATCH_2})
endforeach()

math(EXPR limit "${arcs} * ${corners}")
message(STATUS "${processes} ngspice processes for ${arcs} arcs at ${corners} corners (at most ${limit})")
if(processes GREATER limit)
  message(FATAL_ERROR "${processes} ngspice processes, more than one for each of ${arcs} arcs at ${corners} corners")
endif()
