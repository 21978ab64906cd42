// Paths of this build
namespace chalk::test {

const char* source_dir()
{
    return CHALK_PATH_SOURCE;
}

const char* table_binary()
{
    return CHALK_PATH_TABLE;
}

} // namespace chalk::test
