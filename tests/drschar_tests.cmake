add_executable(drschar_tables cpp/drschar_tables.cpp)
target_link_libraries(drschar_tables PRIVATE drschar_core)
add_test(NAME drschar_tables COMMAND drschar_tables WORKING_DIRECTORY ${PROJECT_SOURCE_DIR})

# ngspice processes of a dry run against one a cell, arc and corner
set(budget ${CMAKE_CURRENT_SOURCE_DIR}/drschar_budget.cmake)
add_test(NAME drschar_budget
  COMMAND ${CMAKE_COMMAND} -DDRSCHAR=$<TARGET_FILE:drschar> -DCONFIG=lib/drs_char.toml -P ${budget}
  WORKING_DIRECTORY ${PROJECT_SOURCE_DIR})
add_test(NAME drschar_budget_nclbit
  COMMAND ${CMAKE_COMMAND} -DDRSCHAR=$<TARGET_FILE:drschar> -DCONFIG=tests/cases/drschar/with_nclbit.toml -P ${budget}
  WORKING_DIRECTORY ${PROJECT_SOURCE_DIR})
foreach(case at_limit over_limit no_arcs)
  add_test(NAME drschar_budget_${case}
    COMMAND ${CMAKE_COMMAND} -DREPORT=${CMAKE_CURRENT_SOURCE_DIR}/cases/drschar/dryrun_${case}.txt -P ${budget})
endforeach()
set_tests_properties(drschar_budget_over_limit drschar_budget_no_arcs PROPERTIES WILL_FAIL TRUE)
